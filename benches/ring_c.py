"""Capacitance of a guard ring's net to everything else, from the netlist that signoff hands over: ring_c.py CELL NET."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from guardtile import extracted  # noqa: E402


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: ring_c.py CELL NET")
    cell, net = argv[1], argv[2]
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    try:
        _, elements = extracted.read(path, cell)
        farads = extracted.capacitance(elements, net)
    except extracted.NetlistError as error:
        raise SystemExit(f"ring_c: {error}")
    print(f"ring_c_ff = {farads * 1e15:.6g}")


if __name__ == "__main__":
    main(sys.argv)
