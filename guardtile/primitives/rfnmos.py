"""Multi-finger RF nMOS: nf fingers of width wf on one strip, sources and drains on Metal2 buses."""

from guardtile import tech
from guardtile.cell import Cell
from guardtile.netlist import um
from guardtile.primitives import fingers, params


def rfnmos(nf: int = 4, wf: float = 2.0, l: float = 0.13, dummies: bool = False,
           name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    params.check_fingers("nf", nf)
    width = params.finger_width("wf", wf)
    length = params.gate_length(l)
    if name is None:
        name = f"rfnmos_{nf}x{params.size_name(wf)}"
        if length != tech.NMOS_L_MIN:
            name += f"_l{params.size_name(l)}"
        if dummies:
            name += "_dummies"

    cell = Cell.new(name, ("D", "G", "S", "B"), nf=nf, wf=wf, l=l, dummies=dummies)
    islands = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    # the top heads below the drain bus, where the poly is short, except where the dummies' ties take that row
    gates = [fingers.Finger("G", bottom=0, top="high" if dummies else "low") for _ in range(nf)]
    tied = None
    if dummies:
        islands, gates, tied = fingers.with_dummies(islands, gates)
    boxes, cell.rating = fingers.draw(cell, islands, gates, width, length, {"G": "both"}, "D", "S", nf, tied=tied)
    fingers.finish(cell, boxes, cell.rating.current_ma)

    device = dict(w=um(width), l=um(length), ng=1, rfmode=1)
    if dummies:
        cell.subckt.add("XDUMMY_L", ("S", "S", "S", "B"), tech.NMOS_MODEL, **device)
    for k in range(1, nf + 1):
        cell.subckt.add(f"XM{k}", ("D", "G", "S", "B"), tech.NMOS_MODEL, **device)
    if dummies:
        cell.subckt.add("XDUMMY_R", (islands[-2], "S", "S", "B"), tech.NMOS_MODEL, **device)
    return cell
