"""Times cell generation: a 64-finger cascode alone, and the whole cell set written to disk."""

import tempfile
import time

from guardtile import build
from guardtile.primitives.cascode import cascode


def best_of(function, repeats=5):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        function()
        times.append(time.perf_counter() - start)
    return min(times)


def main():
    with tempfile.TemporaryDirectory() as folder:
        cascode_s = best_of(lambda: cascode(nf=64, wf=2.0).write_gds(f"{folder}/cascode_64x2.gds"))
        set_s = best_of(lambda: build.build(folder))
    print(f"cascode_64x2_s = {cascode_s:.4f}")
    print(f"cell_set_s = {set_s:.4f}")
    failed = [name for name, value, goal in (("cascode_64x2", cascode_s, 1.0), ("cell set", set_s, 10.0))
              if value >= goal]
    if failed:
        raise SystemExit(f"over the goal: {', '.join(failed)}")


if __name__ == "__main__":
    main()
