"""Current mirror on one diffusion strip: a diode-connected reference and an output device.

Each drain island is shared by the two fingers beside it, so a lone reference
finger cannot sit between two output fingers. The reference fingers sit in
the middle of the strip in two-finger islands, an odd count between two dummy
fingers, with the output fingers split equally on both sides (1:4 is
OODRDOO). Where the output count is odd, the interleaved arrangement is drawn
instead if it puts the two centroids closer in finger pitches, or as close
with fewer fingers. Every active gate is IREF, and each reference drain island
is strapped on Metal1 to the gate bar below the strip.
"""

import math
from fractions import Fraction

from guardtile import tech
from guardtile.cell import Cell
from guardtile.netlist import um
from guardtile.primitives import fingers, params

POLARITIES = {
    "n": (tech.NMOS_MODEL, "ptap"),
    "p": (tech.PMOS_MODEL, "ntap"),
}
DRAINS = {"R": "IREF", "O": "IOUT"}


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


def run(role, count, lone="right"):
    """count fingers of role R or O in two-finger islands, as (islands, roles); an odd count's one-finger
    island ends the run on the lone side, and a run of no fingers is one S island."""
    net = DRAINS[role]
    islands = ["S"] + [net, "S"] * (count // 2)
    if count % 2:
        islands = [net] + islands if lone == "left" else islands + [net]
    return islands, role * count


def dummy(left, right="S"):
    """One dummy finger between an island of net left and one of net right."""
    return [left, right], "D"


def join(*parts):
    """Places parts left to right, each sharing its first island with the last island of the part before."""
    islands, roles = parts[0]
    for more_islands, more_roles in parts[1:]:
        if more_islands[0] != islands[-1]:
            raise ValueError(f"an island {more_islands[0]} cannot follow an island {islands[-1]}")
        islands, roles = islands + more_islands[1:], roles + more_roles
    return islands, roles


def centred(nf_ref, nf_out):
    """The reference fingers in the middle, an odd count between two dummies, and the output fingers on both
    sides, the left side taking the odd one."""
    reference = run("R", nf_ref)
    if nf_ref % 2:
        reference = join(dummy("S"), reference, dummy("IREF"))
    return join(run("O", nf_out - nf_out // 2, lone="left"), reference, run("O", nf_out // 2))


def interleaved(nf_ref, nf_out):
    """The reference islands spread among the output islands, an odd count's one-finger island at an end.

    The reference takes the left end and the output the right, or the left
    when the reference count is even. A lone reference island at the left
    pulls the reference's centroid that way, so a middle reference island
    that cannot sit at the centre goes just right of it.
    """
    slots = nf_ref // 2 + nf_out // 2
    references = spread(nf_ref // 2, slots, lean_right=nf_ref % 2 == 1)
    pairs = [run("R" if slot in references else "O", 2) for slot in range(slots)]
    if nf_ref % 2:
        ends = run("R", 1, lone="left"), run("O", nf_out % 2)
    else:
        ends = run("O", nf_out % 2, lone="left"), run("O", 0)
    return join(ends[0], *pairs, ends[1])


def centroid_gap(roles):
    """The distance in finger pitches between the centroids of the reference and the output fingers."""
    def centroid(role):
        places = [k for k, other in enumerate(roles) if other == role]
        return Fraction(sum(places), len(places))
    return abs(centroid("R") - centroid("O"))


def arrangement(nf_ref, nf_out):
    """The strip without its end dummies as (islands, roles): centred, or interleaved where that puts the
    centroids closer together, or as close with fewer fingers."""
    return min(centred(nf_ref, nf_out), interleaved(nf_ref, nf_out),
               key=lambda strip: (centroid_gap(strip[1]), len(strip[1])))


def pattern(nf_ref, nf_out):
    """The role of every finger from the left, end dummies left out: R, O, or D for a dummy."""
    return arrangement(nf_ref, nf_out)[1]


def instance_names(roles, ends):
    """The instance of every finger from the left: XR1.., XO1.., XDUMMY_L and XDUMMY_R for end dummies, and
    XDUMMY_INNER_L and XDUMMY_INNER_R for the dummies beside an odd reference."""
    names, counts = [], {"R": 0, "O": 0}
    inner = iter(("XDUMMY_INNER_L", "XDUMMY_INNER_R"))
    for k, role in enumerate(roles):
        if role != "D":
            counts[role] += 1
            names.append(f"X{role}{counts[role]}")
        elif ends and k in (0, len(roles) - 1):
            names.append("XDUMMY_L" if k == 0 else "XDUMMY_R")
        else:
            names.append(next(inner))
    return names


def mirror(polarity: str = "n", nf_ref: int = 1, nf_out: int = 4, wf: float = 2.0, l: float = 0.13,
           dummies: bool = True, name: str | None = None, kit: str = tech.KIT) -> Cell:
    params.check_kit(kit)
    if polarity not in POLARITIES:
        raise ValueError(f"polarity = {polarity!r}: a mirror is 'n' or 'p'")
    params.check_fingers("nf_ref", nf_ref)
    params.check_fingers("nf_out", nf_out)
    if nf_ref + nf_out > params.FINGERS_MAX:
        raise ValueError(f"nf_ref + nf_out = {nf_ref + nf_out}: a mirror has at most {params.FINGERS_MAX} fingers")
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

    islands, roles = arrangement(nf_ref, nf_out)
    if dummies:
        islands, roles = join(dummy("S", islands[0]), (islands, roles), dummy(islands[-1]))
    cell = Cell.new(name, ("IREF", "IOUT", "S", "B"), polarity=polarity, nf_ref=nf_ref, nf_out=nf_out,
                    wf=wf, l=l, dummies=dummies, pattern=roles)

    # strip, wiring and rating
    gates = [fingers.DUMMY if role == "D" else fingers.Finger("IREF", bottom=0, top="high") for role in roles]
    paths = nf_ref + nf_out
    boxes, cell.rating = fingers.draw(cell, islands, gates, width, length, {"IREF": "both"}, "IOUT", "S", paths,
                                      tied=fingers.DUMMY_TIES, strapped={"IREF": "IREF"})

    # pSD over the whole pMOS device, at least pSD.c beside the strip and pSD.i beyond its gates
    if polarity == "p":
        (ax0, ay0, ax1, ay1), = cell.shapes("Activ")
        bbox = cell.top.bbox()
        cell.box("pSD", min(bbox.left, ax0 - tech.PSD_ENCLOSE_PACTIV_NW), min(bbox.bottom, ay0 - tech.PSD_ENCLOSE_PGATE),
                 max(bbox.right, ax1 + tech.PSD_ENCLOSE_PACTIV_NW), max(bbox.top, ay1 + tech.PSD_ENCLOSE_PGATE))

    # The source bus carries both devices, the rating names the output's share.
    fingers.finish(cell, boxes, cell.rating.current_ma * nf_out / paths, kind=kind, rated="output current",
                   buses=(("IOUT", "Metal3"), ("S", "Metal2")))

    # one instance per finger from the left, its drain on the island beside it that is not S
    device = dict(w=um(width), l=um(length), ng=1)
    for k, (role, instance) in enumerate(zip(roles, instance_names(roles, dummies))):
        left, right = islands[k:k + 2]
        drain = right if left == "S" else left
        cell.subckt.add(instance, (drain, "S" if role == "D" else "IREF", "S", "B"), model, **device)
    return cell
