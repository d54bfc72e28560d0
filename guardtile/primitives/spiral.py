"""Symmetric octagonal spiral on TopMetal2 with TopMetal1 crossovers, extracted by the kit's deck as inductor2.

The turns, crossovers and leads come from guardtile.spiral.Outline. The IND
marker and the no-fill layers cover the spiral and MARGIN around it, and the
leads cross the marker's bottom edge, where IND pins with the texts LA and LB
mark the device's terminals. A ptap ring around the marker ties the substrate
and carries SUB.
"""

import klayout.db as kdb

from guardtile import netlist, tech
from guardtile.cell import Cell
from guardtile.primitives import guard_ring, params
from guardtile.spiral import MARGIN, Outline, PiModel, TNOM_C

MODEL = "inductor2"
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

DESIGN_HZ = 24e9

# ptap ring around the marker
RING_GAP = 2000
RING_WIDTH = 1000


def polygon(points):
    return kdb.Polygon([kdb.Point(x, y) for x, y in points])


def spiral(w: float = 6.0, s: float = 2.0, d: float = 60.0, turns: int = 2, lead: float = 20.0,
           name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    outline = Outline.from_um(w, s, d, turns, lead)
    model = PiModel.of(w, s, d, turns, lead)
    if name is None:
        name = f"spiral_{turns}t_w{params.size_name(w)}_s{params.size_name(s)}_d{params.size_name(d)}"
        if lead != 20.0:
            name += f"_lead{params.size_name(lead)}"
    cell = Cell.new(name, ("LA", "LB", "SUB"), w=w, s=s, d=d, turns=turns, lead=lead)

    # turns, crossovers and leads
    top2 = kdb.Region()
    for outer, inner in outline.rings():
        top2 += kdb.Region(polygon(outer)) - kdb.Region(polygon(inner))
    for window in outline.windows():
        top2 -= kdb.Region(kdb.Box(*window))
    top1 = kdb.Region()
    landings = []
    for crossing in outline.crossovers:
        over, stubs, under, ends = outline.crossing_shapes(crossing)
        top2.insert(polygon(over))
        for stub in stubs:
            top2.insert(polygon(stub))
        top1.insert(polygon(under))
        landings += ends
    for box in outline.leads().values():
        top2.insert(kdb.Box(*box))
    cell.region("TopMetal2", top2)
    cell.region("TopMetal1", top1)
    for landing in landings:
        for via in outline.vias(landing):
            cell.box("TopVia2", *via)

    # marker, its terminals and the fill exclusion
    marker = outline.marker()
    cell.polygon("IND", marker)
    for layer in NOFILL:
        cell.polygon(layer + ".nofill", marker)
    edge = outline.marker_bottom
    for port, (x0, _, x1, _) in outline.leads().items():
        cell.box("IND.pin", x0, edge, x1, edge + outline.pin_length)
        x, y = (x0 + x1) // 2 // tech.GRID * tech.GRID, edge + outline.pin_length // 2 // tech.GRID * tech.GRID
        cell.top.shapes(cell.layer("IND.text")).insert(kdb.Text(port, kdb.Trans(kdb.Point(x, y))))
    cell.top.shapes(cell.layer("TEXT")).insert(kdb.Text(MODEL, kdb.Trans(kdb.Point(0, 0))))

    # ports at the far ends of the leads
    for port, (x0, y0, x1, _) in outline.leads().items():
        cell.port(port, "TopMetal2", x0, y0, x1, y0 + outline.pin_length)

    # substrate ring
    half = outline.outer_half + MARGIN + RING_GAP
    ring = guard_ring.draw(cell, (-half, -half, half, half), RING_WIDTH, "ptap")
    cell.port("SUB", "Metal1", *ring.port)
    cell.boundary()

    cell.subckt.add("ind", ("LA", "LB", "SUB"), MODEL, w=netlist.um(outline.w), s=netlist.um(outline.s),
                    d=netlist.um(outline.d), nr_r=outline.turns, lead=netlist.um(outline.lead))
    cell.params.update(outer_um=outline.outer_diameter / 1000, l_ph=round(model.inductance * 1e12, 2),
                       r_dc_ohm=round(model.dc_resistance(), 4),
                       q_24ghz=round(model.q(DESIGN_HZ, TNOM_C), 2), q_24ghz_125c=round(model.q(DESIGN_HZ, 125.0), 2))
    return cell
