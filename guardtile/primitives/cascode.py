"""Cascode pair on one diffusion strip: each input finger's drain island is its cascode finger's source."""

from guardtile import tech
from guardtile.cell import Cell
from guardtile.netlist import um
from guardtile.primitives import fingers, params

# Metal2 stripe over each source and drain island; at the least finger pitch it still keeps the wide Metal2 space
STRIPE2 = 600


def cascode(nf: int = 2, wf: float = 2.0, wf2: float | None = None, l: float = 0.13,
            name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    params.check_count("nf", nf)
    width = params.finger_width("wf", wf)
    if wf2 is not None and params.finger_width("wf2", wf2) != width:
        raise ValueError(f"wf2 = {wf2} um differs from wf = {wf} um: the stepped diffusion is not drawn yet")
    if width < fingers.shield_width_min():
        raise ValueError(f"wf = {wf} um is below {fingers.shield_width_min() / 1000} um: the drain column "
                         "starts above the source rail of the shield and must hold a contact")
    length = params.gate_length(l)
    if name is None:
        name = f"cascode_{nf}x{params.size_name(wf)}"
        if length != tech.NMOS_L_MIN:
            name += f"_l{params.size_name(l)}"

    cell = Cell.new(name, ("D", "G1", "G2", "S", "B"), nf=nf, wf=wf, wf2=wf if wf2 is None else wf2, l=l)
    islands, gates = ["S"], []
    for k in range(nf):
        outer = "D" if k % 2 == 0 else "S"
        islands += [f"mid{k + 1}", outer]
        pair = [fingers.Finger("G1", bottom=0, top="high"), fingers.Finger("G2", bottom=1, top="low")]
        gates += pair if k % 2 == 0 else pair[::-1]
    bare = fingers.bare_island_width(length)
    # G2 shields the input gates from the drain, and the Metal2 stripes are wide enough for 0.15 mA/um at 125 C
    boxes, current_ma = fingers.draw(cell, islands, gates, width, length, {"G1": "left", "G2": "right"}, "D", "S", nf,
                                     bare_width=bare, shield="G2", stripe2=STRIPE2)
    fingers.finish(cell, boxes, current_ma)

    device = dict(w=um(width), l=um(length), ng=1, rfmode=1)
    for k in range(1, nf + 1):
        middle = f"mid{k}"
        cell.subckt.add(f"XM1_{k}", (middle, "G1", "S", "B"), tech.NMOS_MODEL, **device)
        cell.subckt.add(f"XM2_{k}", ("D", "G2", middle, "B"), tech.NMOS_MODEL, **device)
    return cell
