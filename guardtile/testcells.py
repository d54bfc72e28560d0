"""Test cells: primitives placed together and wired as the LNA joins them, so that sign-off judges the joins.

`spiral_gate` is the LNA's gate inductor L_G: a spiral whose lead LB drops
through a via stack to the gate of an `rfnmos` below it. LA is the input IN,
the substrate ring of the spiral and the bulk ring of the device are one
net VSS, and D and S of the device are ports of their own.
"""

from guardtile import tech
from guardtile.cell import Cell
from guardtile.primitives import guard_ring, params, via_stack
from guardtile.primitives.rfnmos import rfnmos
from guardtile.primitives.spiral import spiral

# the device's top ring edge below the foot of the leads, the Metal2 line that joins LB to the gate,
# and the Metal1 strap that joins the two rings, set clear of LB's foot
DEVICE_GAP = 3000
GATE_LINE = 280
VSS_STRAP = 1000
STRAP_CLEARANCE = 4000


def spiral_gate(nf: int = 8, wf: float = 4.0, w: float = 6.0, s: float = 2.0, d: float = 60.0, turns: int = 3,
                lead: float = 20.0, name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    coil = spiral(w=w, s=s, d=d, turns=turns, lead=lead)
    device = rfnmos(nf=nf, wf=wf)
    if name is None:
        name = f"{coil.name}_gate_{device.name}"
    cell = Cell.new(name, ("IN", "G", "D", "S", "VSS"), nf=nf, wf=wf, w=w, s=s, d=d, turns=turns, lead=lead)

    # the spiral at the origin, its leads running down
    pins = cell.place(coil, 0, 0)
    foot = pins["LB"].box

    # the device below, its gate strip under the middle of LB's foot
    gate = device.ports["G"].box
    ring_top = device.top.bbox().top
    x = ((foot[0] + foot[2]) - (gate[0] + gate[2])) // 2 // tech.GRID * tech.GRID
    y = foot[1] - DEVICE_GAP - ring_top
    parts = cell.place(device, x, y)

    # LB down through a stack to Metal2, and a Metal2 line onto the gate strip's Via1 column
    via_stack.draw(cell, foot, "Metal2", "TopMetal2")
    g0, g1, g2, g3 = parts["G"].box
    centre = (g0 + g2) // 2 // tech.GRID * tech.GRID
    line = (centre - GATE_LINE // 2, g1, centre + GATE_LINE // 2, foot[1] + GATE_LINE)
    cell.box("Metal2", *line)
    side = (GATE_LINE - tech.VIA1_SIZE) // 2
    cell.cut_row("Via1", tech.VIA1_SIZE, tech.VIA1_SPACE, line[0] + side, g1 + tech.VIA1_M1_ENDCAP, line[2] - side,
                 g3 - tech.VIA1_M1_ENDCAP)

    # the device's bulk ring up to the spiral's substrate ring on Metal1, beside the leads
    ring = pins["SUB"].box
    bulk_top = parts["B"].box[3] + guard_ring.WIDTH_MIN
    strap_x = foot[2] + STRAP_CLEARANCE
    strap = (strap_x, bulk_top - guard_ring.WIDTH_MIN, strap_x + VSS_STRAP, ring[1])
    cell.box("Metal1", *strap)
    cell.box("Metal1", parts["B"].box[0], bulk_top - guard_ring.WIDTH_MIN, strap[2], bulk_top)

    # ports
    cell.port("IN", "TopMetal2", *pins["LA"].box)
    cell.port("G", "Metal2", line[0], foot[1] - DEVICE_GAP // 2, line[2], foot[1] - DEVICE_GAP // 2 + GATE_LINE)
    cell.port("D", parts["D"].layer, *parts["D"].box)
    cell.port("S", parts["S"].layer, *parts["S"].box)
    cell.port("VSS", "Metal1", *strap)
    cell.boundary()

    cell.subckt.add("ind", ("IN", "G", "VSS"), coil.name)
    cell.subckt.add("dev", ("D", "G", "S", "VSS"), device.name)
    return cell
