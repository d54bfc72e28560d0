"""Reads one subcircuit of a netlist that `signoff extract` writes, and sums its capacitance on a net or between two.

Only the element lines that Magic writes are accepted (subcircuit instances,
resistors and capacitors, with a + continuation), so a line that we cannot
read stops the figure instead of being left out of it. A net's pieces are
NET__* in an "rc" netlist from signoff and NET.tN or NET.nN in one that Magic
writes for guardtile.pex, and they count as the net. The logical lines and
the split into subcircuits serve the own checks and the bench current check
as well.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: float | None = None


def value_of(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a value")
    number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"{text!r} is not finite")
    return number


def numbered_lines(text):
    """Each logical line with the number of the line it starts on, without comments and with + continuations
    joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a + continuation opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def logical_lines(text):
    return [line for _, line in numbered_lines(text)]


@dataclass(frozen=True)
class Block:
    """One subcircuit of a netlist: its name, the number of its .subckt line and its (number, line) body."""
    name: str
    number: int
    body: tuple


def subcircuits(lines, where):
    """The subcircuits of numbered lines and the lines outside every one of them. A .subckt inside another or
    without a name, an .ends that closes nothing or names another subcircuit, and a subcircuit without its .ends
    are errors, each placed by where and its line number."""
    blocks, outside, current = [], [], None
    for number, line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}, line {number}: .subckt inside the subcircuit {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{where}, line {number}: .subckt without a name")
            current = (words[1], number, [])
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{where}, line {number}: .ends with no open subcircuit")
            if len(words) > 1 and words[1].lower() != current[0].lower():
                raise NetlistError(f"{where}, line {number}: .ends {words[1]} inside the subcircuit {current[0]}")
            blocks.append(Block(current[0], current[1], tuple(current[2])))
            current = None
        elif current is not None:
            current[2].append((number, line))
        else:
            outside.append((number, line))
    if current is not None:
        raise NetlistError(f"{where}: the subcircuit {current[0]} has no .ends")
    return blocks, outside


def read(path, cell):
    """The ports and elements of subcircuit cell in the netlist at path."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    ports, elements, inside, found = None, [], False, False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                if found:
                    raise NetlistError(f"{path}: subcircuit {cell} is written twice")
                found, ports = True, tuple(words[2:])
        elif keyword == ".ends":
            inside = False
        elif keyword in (".end", ".include", ".lib", ".param"):
            continue
        elif inside:
            elements.append(element(line))
    if not found:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    return ports, elements


def element(line):
    words = line.split()
    kind = words[0][0].upper()
    if kind in "RC":
        if len(words) != 4:
            raise NetlistError(f"cannot read {line!r}")
        return Element(words[0], (words[1], words[2]), value_of(words[3]))
    if kind == "X":
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise NetlistError(f"cannot read {line!r}")
        return Element(words[0], tuple(nodes[:-1]))
    raise NetlistError(f"cannot read {line!r}")


def on_net(node, net):
    return node == net or node.startswith(net + "__") or node.startswith(net + ".")


def capacitance(elements, net):
    """Farads between the net (with its pieces) and every other node; a net that carries none is an error."""
    total, found = 0.0, False
    for item in elements:
        if not item.name.upper().startswith("C"):
            continue
        inside = [on_net(node, net) for node in item.nodes]
        if any(inside) and not all(inside):
            total += item.value
            found = True
    if not found:
        raise NetlistError(f"no capacitor joins {net} to another node")
    return total


def joins(nodes, first, second):
    """Whether a two-node element lies between the two nets (with their pieces), in either order."""
    a, b = nodes
    return (on_net(a, first) and on_net(b, second)) or (on_net(a, second) and on_net(b, first))


def between(elements, first, second):
    """Farads of the capacitors that join the two nets (with their pieces); none at all is an error."""
    if on_net(first, second) or on_net(second, first):
        raise NetlistError(f"{first} and {second} are one net")
    total, found = 0.0, False
    for item in elements:
        if item.name.upper().startswith("C") and joins(item.nodes, first, second):
            total += item.value
            found = True
    if not found:
        raise NetlistError(f"no capacitor joins {first} to {second}")
    return total
