"""Current mirror on one diffusion strip: a diode-connected reference and an output device, interdigitated.

The drain islands of the strip are shared by the two fingers beside them, so
the reference and output devices are interleaved island by island. The
reference islands are spread evenly among the output islands and mirrored
about the strip's centre where the counts allow, and a device with an odd
finger count takes a one-finger island at an end of the strip. Every gate is
IREF, and each reference drain island is strapped on Metal1 to the gate bar
below the strip.
"""

import math

from guardtile import tech
from guardtile.cell import Cell
from guardtile.netlist import um
from guardtile.primitives import fingers, params

POLARITIES = {
    "n": (tech.NMOS_MODEL, "ptap"),
    "p": (tech.PMOS_MODEL, "ntap"),
}


def spread(count, slots, lean_right=False):
    """Slot indices for count items among slots, evenly spaced and mirrored about the centre where possible.

    An odd count puts one item at the centre; with an even number of slots
    it falls just left of it, or just right with lean_right.
    """
    positions = set()
    for k in range(count // 2):
        low = math.ceil((k + 0.5) * slots / count - 1)
        positions |= {low, slots - 1 - low}
    if count % 2:
        positions.add(slots // 2 if lean_right else (slots - 1) // 2)
    return positions


def drain_islands(nf_ref, nf_out):
    """The drain islands along the strip from the left, as (net, fingers beside it).

    A device with an odd count has a one-finger island at an end: the
    reference at the left, the output at the right, or at the left when the
    reference count is even. A lone reference island at the left pulls the
    reference's centroid that way, so a middle reference island that cannot
    sit at the centre goes just right of it.
    """
    full = nf_ref // 2 + nf_out // 2
    references = spread(nf_ref // 2, full, lean_right=nf_ref % 2 == 1)
    middle = [("IREF" if slot in references else "IOUT", 2) for slot in range(full)]
    left = [("IREF", 1)] if nf_ref % 2 else []
    right = [("IOUT", 1)] if nf_out % 2 else []
    if not left:
        left, right = right, left
    return left + middle + right


def strip_islands(drains):
    """Every island of the strip, with a source island between drain islands, and the drain net of each finger."""
    islands, nets = [], []
    for k, (net, count) in enumerate(drains):
        if count == 1 and k == 0:
            islands += [net, "S"]
        elif count == 1:
            islands += [net]
        else:
            islands += ([] if islands else ["S"]) + [net, "S"]
        nets += [net] * count
    return islands, nets


def mirror(polarity: str = "n", nf_ref: int = 1, nf_out: int = 4, wf: float = 2.0, l: float = 0.13,
           dummies: bool = True, name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    if polarity not in POLARITIES:
        raise ValueError(f"polarity = {polarity!r}: a mirror is 'n' or 'p'")
    params.check_count("nf_ref", nf_ref)
    params.check_count("nf_out", nf_out)
    if nf_out % nf_ref:
        raise ValueError(f"nf_out / nf_ref = {nf_out} / {nf_ref} is not a whole number")
    width = params.finger_width("wf", wf)
    length = params.gate_length(l)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies = {dummies!r}: must be True or False")
    model, kind = POLARITIES[polarity]
    if name is None:
        name = f"mirror_{polarity}_{nf_ref}x{nf_out}_w{params.size_name(wf)}"
        if length != tech.GAT_LENGTH_MIN:
            name += f"_l{params.size_name(l)}"
        if not dummies:
            name += "_nodummies"

    islands, nets = strip_islands(drain_islands(nf_ref, nf_out))
    pattern = "".join("R" if net == "IREF" else "O" for net in nets)
    cell = Cell.new(name, ("IREF", "IOUT", "S", "B"), polarity=polarity, nf_ref=nf_ref, nf_out=nf_out,
                    wf=wf, l=l, dummies=dummies, pattern=("D" + pattern + "D") if dummies else pattern)

    # strip, wiring and rating
    gates = [fingers.Finger("IREF", bottom=0, top="high") for _ in nets]
    tied = None
    if dummies:
        islands, gates, tied = fingers.with_dummies(islands, gates)
    paths = nf_ref + nf_out
    boxes, current_ma = fingers.draw(cell, islands, gates, width, length, {"IREF": "both"}, "IOUT", "S", paths,
                                     tied=tied, strapped={"IREF": "IREF"})

    # pSD over the whole pMOS device, at least pSD.c beside the strip and pSD.i beyond its gates
    if polarity == "p":
        (ax0, ay0, ax1, ay1), = cell.shapes("Activ")
        bbox = cell.top.bbox()
        cell.box("pSD", min(bbox.left, ax0 - tech.PSD_ENCLOSE_PACTIV_NW), min(bbox.bottom, ay0 - tech.PSD_ENCLOSE_PGATE),
                 max(bbox.right, ax1 + tech.PSD_ENCLOSE_PACTIV_NW), max(bbox.top, ay1 + tech.PSD_ENCLOSE_PGATE))

    # The source bus carries both devices, the rating names the output's share.
    fingers.finish(cell, boxes, current_ma * nf_out / paths, kind=kind, rated="output current",
                   metal2=("IOUT", "S"))

    device = dict(w=um(width), l=um(length), ng=1)
    if dummies:
        cell.subckt.add("XDUMMY_L", (islands[1], "S", "S", "B"), model, **device)
    counts = {"IREF": 0, "IOUT": 0}
    for net in nets:
        counts[net] += 1
        prefix = "XR" if net == "IREF" else "XO"
        cell.subckt.add(f"{prefix}{counts[net]}", (net, "IREF", "S", "B"), model, **device)
    if dummies:
        cell.subckt.add("XDUMMY_R", (islands[-2], "S", "S", "B"), model, **device)
    return cell
