"""Draws the test layouts of spiral_path into a folder: PYTHONPATH=. python3 tests/cases/spiral_path_cases.py FOLDER."""

import sys
from pathlib import Path

import klayout.db as kdb

from guardtile import tech
from guardtile.primitives.spiral import spiral
from guardtile.spiral import Outline

TOP = "TOP"
W, S, D, LEAD = 6.0, 2.0, 60.0, 20.0

# faults are drawn on the 3-turn spiral, in nm
BRIDGE_BOTTOM = 3000     # above the rays at y = 0
BRIDGE_OVERLAP = 1000


def drawn(turns=3):
    return spiral(w=W, s=S, d=D, turns=turns, lead=LEAD, name=TOP), Outline.from_um(W, S, D, turns, LEAD)


def erase(cell, layer, keep):
    shapes = cell.top.shapes(cell.layer(layer))
    for shape in [shape for shape in shapes.each() if not keep(shape)]:
        shapes.erase(shape)


def metal(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer(name))).merged()


def cut_at(cell, layer, size, x, y):
    half = size // 2 // tech.GRID * tech.GRID
    return cell.box(layer, x - half, y - half, x - half + size, y - half + size)


def enclosed(cell, box, enclosure):
    grown = kdb.Region(kdb.Box(*box)).sized(enclosure)
    return all((grown - metal(cell, name)).is_empty() for name in ("TopMetal1", "TopMetal2"))


def open_landing():
    """Every cut of one landing of the top crossover removed."""
    cell, outline = drawn()
    landing = kdb.Box(*outline.crossing_shapes(outline.crossovers[0])[3][0])
    erase(cell, "TopVia2", lambda shape: not shape.bbox().inside(landing))
    return cell


def stray_cut():
    """One cut where the top crossover's underpass passes under the TopMetal2 path of the other net."""
    cell, outline = drawn()
    over, _, under, _ = outline.crossing_shapes(outline.crossovers[0])
    crossing = (kdb.Region(kdb.Polygon([kdb.Point(*p) for p in over]))
                & kdb.Region(kdb.Polygon([kdb.Point(*p) for p in under])))
    centre = crossing.bbox().center()
    x, y = (value // tech.GRID * tech.GRID for value in (centre.x, centre.y))
    box = cut_at(cell, "TopVia2", tech.TV2_SIZE, x, y)
    if not enclosed(cell, box, tech.TV2_ENCLOSE):
        raise ValueError(f"the stray TopVia2 at {box} nm lacks its enclosure")
    return cell


def bridge(outer_turn):
    """TopMetal2 across the gap between a turn and the turn inside it, on the left side."""
    cell, outline = drawn()
    outer, inner = outline.tracks[outer_turn], outline.tracks[outer_turn + 1]
    cell.box("TopMetal2", -outer.a - BRIDGE_OVERLAP, BRIDGE_BOTTOM, -(inner.a + outline.w) + BRIDGE_OVERLAP,
             BRIDGE_BOTTOM + outline.w)
    return cell


def lone_cut():
    """A cut on the outer turn's left side, where no TopMetal1 lies under it."""
    cell, outline = drawn()
    cut_at(cell, "TopVia2", tech.TV2_SIZE, -(outline.tracks[0].a + outline.w // 2), -10000)
    return cell


def floating_piece():
    cell, _ = drawn()
    cell.box("TopMetal2", -5000, 10000, 5000, 16000)
    return cell


def topvia1():
    """A TopVia1 under one end of the top crossover's underpass."""
    cell, outline = drawn()
    x0, y0, x1, y1 = outline.crossing_shapes(outline.crossovers[0])[3][0]
    cut_at(cell, "TopVia1", tech.TV1_SIZE, (x0 + x1) // 2, (y0 + y1) // 2)
    return cell


def branch():
    """A TopMetal1 piece under the outer turn's left side, joined to it by its own cuts and to nothing else."""
    cell, outline = drawn()
    x0 = -(outline.tracks[0].a + outline.w)
    landing = (x0, -outline.w // 2, x0 + outline.w, outline.w - outline.w // 2)
    cell.box("TopMetal1", *landing)
    for via in outline.vias(landing):
        cell.box("TopVia2", *via)
    return cell


def lead_short():
    """TopMetal2 across the gap between the two leads, inside the marker."""
    cell, outline = drawn()
    la, lb = outline.leads()["LA"], outline.leads()["LB"]
    bottom = outline.marker_bottom + 2 * outline.pin_length
    cell.box("TopMetal2", la[2] - BRIDGE_OVERLAP, bottom, lb[0] + BRIDGE_OVERLAP, bottom + outline.w)
    return cell


def without_text(layer, string):
    cell, _ = drawn()
    erase(cell, layer, lambda shape: not (shape.is_text() and shape.text_string == string))
    return cell


CASES = {
    "spiral_2t": lambda: drawn(turns=2)[0],
    "spiral_3t": lambda: drawn()[0],
    "open_landing": open_landing,
    "stray_cut": stray_cut,
    "bridge_hole": lambda: bridge(1),
    "bridge_merge": lambda: bridge(0),
    "lone_cut": lone_cut,
    "floating_piece": floating_piece,
    "topvia1": topvia1,
    "branch": branch,
    "lead_short": lead_short,
    "no_pin": lambda: without_text("IND.text", "LA"),
    "no_marker": lambda: without_text("TEXT", "inductor2"),
}


def write_all(folder):
    """Writes every case as NAME.gds with top cell TOP, and the bad inputs; returns the paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in CASES.items():
        paths[name] = folder / f"{name}.gds"
        draw().write_gds(paths[name])

    # bad inputs: a wrong header record, and no file
    whole = paths["spiral_3t"].read_bytes()
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(bytes.fromhex("00060003") + whole[4:])
    paths["missing"] = folder / "missing.gds"
    return paths


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1]).items():
        print(name, path)
