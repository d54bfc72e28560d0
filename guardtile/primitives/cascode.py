"""Cascode pair on one diffusion strip: each input finger's drain island is its cascode finger's source."""

from guardtile import tech
from guardtile.cell import Cell
from guardtile.netlist import Subckt, um
from guardtile.primitives import fingers, params


def cascode_width2(width, wf2):
    """The cascode finger's width in nm: from the input finger's width (nm) to twice it and at most 8 um, that
    width where wf2 is not given."""
    if wf2 is None:
        return width
    most = min(2 * width, params.FINGER_W_MAX)
    return params.finger_width("wf2", wf2, least_nm=width, most_nm=most)


def cascode_subckt(name, nf, width, width2, length):
    """nf series pairs of sg13_lv_nmos, each with its own middle node; the cascode fingers are width2 wide."""
    subckt = Subckt(name, ("D", "G1", "G2", "S", "B"))
    for k in range(1, nf + 1):
        middle = f"mid{k}"
        subckt.add(f"XM1_{k}", (middle, "G1", "S", "B"), tech.NMOS_MODEL, w=um(width), l=um(length), ng=1, rfmode=1)
        subckt.add(f"XM2_{k}", ("D", "G2", middle, "B"), tech.NMOS_MODEL, w=um(width2), l=um(length), ng=1, rfmode=1)
    return subckt


def cascode_netlist(nf: int = 2, wf: float = 2.0, wf2: float | None = None, l: float = 0.13,
                    name: str | None = None) -> Subckt:
    """The cascode's subcircuit alone, for schematic studies of a wider cascode finger, which is not drawn yet."""
    params.check_fingers("nf", nf)
    width = params.finger_width("wf", wf)
    width2 = cascode_width2(width, wf2)
    length = params.gate_length(l)
    if name is None:
        name = f"cascode_{nf}x{params.size_name(wf)}_w2{params.size_name(width2 / 1000)}"
    return cascode_subckt(name, nf, width, width2, length)


def cascode(nf: int = 2, wf: float = 2.0, wf2: float | None = None, l: float = 0.13,
            name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    params.check_fingers("nf", nf)
    width = params.finger_width("wf", wf)
    if cascode_width2(width, wf2) != width:
        raise ValueError(f"wf2 = {wf2} um differs from wf = {wf} um: the stepped diffusion is not drawn yet, "
                         "so a wider cascode finger is a netlist option only (cascode_netlist)")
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
    # G2 shields the input gates from the drain
    boxes, cell.rating = fingers.draw(cell, islands, gates, width, length, {"G1": "left", "G2": "right"}, "D", "S", nf,
                                      bare_width=bare, shield="G2")
    fingers.finish(cell, boxes, cell.rating.current_ma)

    cell.subckt.instances = cascode_subckt(name, nf, width, width, length).instances
    return cell
