"""Writes the GDS and the SPICE subcircuit of every cell in the set, and the spiral model: python -m guardtile.build [OUT]."""

import sys
import time
from pathlib import Path

from guardtile import cellset, spiral


def build(out, entries=None):
    """Draws every cell first and writes only when all have drawn, so a bad parameter writes nothing."""
    out = Path(out)
    entries = cellset.CELLS if entries is None else entries
    drawn = [primitive(**arguments) for primitive, arguments in entries]
    library = spiral.library_text(spiral.Technology.read())
    names = [cell.name for cell in drawn]
    if len(set(names)) != len(names):
        raise ValueError(f"two cells of the set share a name: {sorted(names)}")
    for cell in drawn:
        cell.write_gds(out / "gds" / f"{cell.name}.gds")
        cell.write_spice(out / "netlist" / f"{cell.name}.spice")
        if cell.model is not None:
            cell.write_model(out / "model" / f"{cell.name}.spice")
    (out / "model").mkdir(parents=True, exist_ok=True)
    (out / "model" / "inductor2.spice").write_text(library)
    return names


def main(argv):
    out = argv[1] if len(argv) > 1 else "build"
    start = time.perf_counter()
    names = build(out)
    print(f"built {len(names)} cells in {time.perf_counter() - start:.2f} s: {' '.join(names)}")


if __name__ == "__main__":
    main(sys.argv)
