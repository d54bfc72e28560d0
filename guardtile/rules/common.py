"""Reading a layout and its netlist for the own checks, and the report lines and exit codes that they share."""

import argparse
import gzip
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from guardtile import extracted, tech

PASS = 0
VIOLATION = 1
CANNOT_JUDGE = 2
CRASH = 3

GDS_HEADER = bytes.fromhex("00060002")

CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LABEL_KINDS = ("", ".pin", ".text")

# kit devices and the layers that every one of them is drawn on
DEVICE_LAYERS = {
    "sg13_lv_nmos": ("Activ", "GatPoly"),
    "sg13_lv_pmos": ("Activ", "GatPoly", "NWell"),
    "cap_cmim": ("MIM",),
    "rppd": ("PolyRes",),
    "inductor2": ("IND",),
}


class CannotJudge(Exception):
    """An input that a check cannot read or judge, which fails with its own exit code."""


@dataclass
class Report:
    check: str
    cell: str
    text: str
    violations: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.violations

    @property
    def verdict(self):
        return "PASS" if self.passed else "FAIL"

    def lines(self):
        return [*self.violations, f"{self.check} {self.verdict} {self.cell}: {self.text}"]


def read(path, top_name):
    """Reads a GDS file and returns its layout and the named cell, or raises CannotJudge."""
    path = Path(path)
    if not path.is_file():
        raise CannotJudge(f"no GDS file at {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CannotJudge(f"cannot read {path}: {error}") from None
    if head != GDS_HEADER:
        raise CannotJudge(f"{path} is not a GDS stream: it does not begin with a GDS header record")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CannotJudge(f"cannot read {path} as GDS: {reason}") from None
    top = layout.cell(top_name)
    if top is None:
        raise CannotJudge(f"{path} holds no cell named {top_name}")
    return layout, top


@dataclass(frozen=True)
class Use:
    """The first instance of one kit device in a netlist, and its line."""
    model: str
    instance: str
    line: int

    def refusal(self, netlist, top_name, what):
        return CannotJudge(f"{netlist} instantiates {self.model} ({self.instance}, line {self.line}), but {top_name} "
                           f"{what}")


def netlist_lines(path):
    """The logical lines of a netlist as (line number, line), without comments and with + continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise CannotJudge(f"no netlist at {path}")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise CannotJudge(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise CannotJudge(f"{path}, line {line}: not text") from None
    try:
        return extracted.numbered_lines(text)
    except extracted.NetlistError as error:
        raise CannotJudge(f"{path}, {error}") from None


def instance_model(words, where):
    """The model of an X line: its last word before the parameters, which follow every node."""
    nodes, assigned = [], False
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise CannotJudge(f"{where}: {words[0]} has the parameter {word!r}, which is not KEY=VALUE")
            assigned = True
        elif assigned:
            raise CannotJudge(f"{where}: {words[0]} has {word!r} after its parameters")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise CannotJudge(f"{where}: {words[0]} does not name its nodes and its model")
    return nodes[-1]


def netlist_devices(path, top_name):
    """The kit devices that a cell's netlist instantiates, as {model: Use}.

    Only subcircuits and X lines are read, as guardtile writes them, so a line
    that is anything else stops the check instead of being left out. The
    netlist must hold top_name's subcircuit, and every X line must call a kit
    device or a subcircuit of the same file.
    """
    path = Path(path)
    try:
        blocks, outside = extracted.subcircuits(netlist_lines(path), path)
    except extracted.NetlistError as error:
        raise CannotJudge(str(error)) from None
    for number, line in outside:
        words = line.split()
        if words[0].lower().startswith("x"):
            raise CannotJudge(f"{path}, line {number}: {words[0]} lies outside every .subckt")
        raise CannotJudge(f"{path}, line {number}: cannot read {line[:60]!r}{'...' if len(line) > 60 else ''}")

    subckts, calls = {block.name.lower() for block in blocks}, []
    for block in blocks:
        for number, line in block.body:
            where = f"{path}, line {number}"
            words = line.split()
            if not words[0].lower().startswith("x"):
                raise CannotJudge(f"{where}: cannot read {line[:60]!r}{'...' if len(line) > 60 else ''}")
            calls.append((number, words[0], instance_model(words, where)))
    if not subckts:
        raise CannotJudge(f"{path} holds no .subckt")
    if top_name.lower() not in subckts:
        raise CannotJudge(f"{path} holds no subcircuit {top_name}")

    uses = {}
    for number, instance, model in calls:
        if model.lower() in DEVICE_LAYERS:
            uses.setdefault(model.lower(), Use(model.lower(), instance, number))
        elif model.lower() not in subckts:
            raise CannotJudge(f"{path}, line {number}: {instance} calls {model}, which is neither a kit device "
                              "nor a subcircuit of the file")
    return uses


def draws(layout, top, name):
    """Whether top or a cell below it holds a shape on the named layer."""
    index = layer_index(layout, name)
    return index is not None and not top.begin_shapes_rec(index).at_end()


def devices_drawn(layout, top, netlist):
    """The kit devices of the cell's netlist, as netlist_devices gives them, once the layout is found to draw
    every layer that they need."""
    uses = netlist_devices(netlist, top.name)
    for model, use in uses.items():
        missing = [name for name in DEVICE_LAYERS[model] if not draws(layout, top, name)]
        if missing:
            layers = " or ".join(f"{name} ({'/'.join(str(part) for part in tech.LAYERS[name])})" for name in missing)
            raise use.refusal(netlist, top.name, f"draws no {layers}")
    return uses


def layer_index(layout, name):
    return layout.find_layer(*tech.LAYERS[name])


def region(layout, top, name):
    """The shapes of one layer under top, flattened; an absent layer gives an empty region."""
    index = layer_index(layout, name)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def trace(layout, top, ptap=False):
    """Extracts the nets of top from Cont up to TopMetal2, named by the labels on every metal.

    With ptap, the ptap (Activ with pSD, outside NWell) joins below Cont and is
    returned as the second value, for probing.
    """
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return extraction.make_layer(layout.layer(*tech.LAYERS[name]), name)

    conductors = [drawn(name) for name in CONDUCTORS]
    bottom = None
    if ptap:
        bottom = (drawn("Activ") & drawn("pSD")) - drawn("NWell")
        extraction.register(bottom, "ptap")
        conductors.insert(0, bottom)
    for lower, upper in zip(conductors, conductors[1:]):
        extraction.connect(lower)
        extraction.connect(lower, upper)
    extraction.connect(conductors[-1])
    for metal in tech.METALS:
        conductor = conductors[len(conductors) - len(CONDUCTORS) + CONDUCTORS.index(metal)]
        for kind in LABEL_KINDS:
            labels = extraction.make_text_layer(layout.layer(*tech.LAYERS[metal + kind]), metal + kind + " labels")
            extraction.connect(conductor, labels)
    extraction.extract_netlist()
    return extraction, bottom


def label_nets(layout, top):
    """The nets of top's labelled metal, as a map from each label to the names of its net."""
    extraction, _ = trace(layout, top)
    found = {}
    for circuit in extraction.netlist().each_circuit():
        for net in circuit.each_net():
            names = frozenset(net.name.split(",")) if net.name else frozenset()
            for name in names:
                found[name] = names
    return found


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def point(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f}) um"


def span(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})..({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def main(name, judge, add_options, argv):
    """Runs one check from the command line and returns its exit code."""
    # no abbreviations, so --net is never taken for --netlist
    parser = argparse.ArgumentParser(prog=f"python3 -m guardtile.rules.{name}", allow_abbrev=False)
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("top", help="the cell to judge")
    add_options(parser)
    options = parser.parse_args(argv)
    try:
        report = judge(options)
    except CannotJudge as error:
        print(f"{name} CANNOT JUDGE {options.top}: {error}")
        return CANNOT_JUDGE
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        reason = str(error).splitlines()[0] if str(error) else ""
        print(f"{name} CRASH {options.top}: {type(error).__name__}: {reason}")
        return CRASH
    for line in report.lines():
        print(line)
    return PASS if report.passed else VIOLATION
