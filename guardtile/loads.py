"""Holds every bench's current to the rating of each finger device it drives: python3 -m guardtile.loads CONFIG.

A finger cell heads its subcircuit with its rating ("* wiring carries at most
2.4 mA of drain current ..."), and we walk the subcircuits in the netlist of
the cell that a bench drives to find every rated device at any depth, the cell
itself included. The deck states the current through each one once, as .param
or .csparam load_PATH_ma in mA, PATH being the instance names from the bench
down to the device in lower case joined by underscores (load_xdut_ma for the
cell Xdut itself, load_xdut_xdev_ma for the Xdev inside it), and uses it, so
the figure judged is the one the deck runs at. The check prints the worst
overload first and exits 0 to pass, 1 on an overload, 2 when it cannot judge
and 3 when it crashes.
"""

import argparse
import re
import sys
import tomllib
import traceback
from dataclasses import dataclass
from pathlib import Path

from guardtile import extracted

PASS = 0
OVER = 1
CANNOT_JUDGE = 2
CRASH = 3

SCHEMATIC = "build/netlist/{cell}.spice"

NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATING_START = re.compile(r"^\*\s*wiring\s+carries\b", re.IGNORECASE)
RATING = re.compile(rf"^\*\s*wiring carries at most ({NUMBER}) mA of (drain|output) current for \S.*$")
MOS = re.compile(r"^\s*[xm]\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.(?:cs)?param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
LOAD_NAME = re.compile(r"^load_\w+_ma$", re.IGNORECASE)
PLAIN = re.compile(rf"^{NUMBER}$")


class CannotJudge(Exception):
    """A deck, netlist or statement that the check cannot read."""


@dataclass(frozen=True)
class Rating:
    ma: float
    kind: str        # "drain current" or "output current"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    rating: Rating | None
    instances: tuple     # (instance, cell) of each X line


@dataclass(frozen=True)
class Device:
    """A rated subcircuit at some depth of a driven cell, with the instance names that lead to it."""
    path: tuple
    cell: str
    rating: Rating

    @property
    def instance(self):
        return ".".join(self.path)

    @property
    def statement(self):
        return "load_" + "_".join(name.lower() for name in self.path) + "_ma"


@dataclass
class Finding:
    bench: str
    verdict: str     # PASS, OVER or CANNOT JUDGE
    text: str
    instance: str = ""
    cell: str = ""
    current_ma: float = 0.0
    rating_ma: float = 0.0

    @property
    def load(self):
        """Current over rating, which orders the overloads."""
        return self.current_ma / self.rating_ma if self.rating_ma > 0 else float("inf")

    def line(self, widths=(0, 0, 0)):
        where = f"{self.instance} {self.cell}".strip() or "-"
        return f"{self.bench:<{widths[0]}}  {where:<{widths[1]}}  {self.verdict:<{widths[2]}}  {self.text}"


def deck_lines(path):
    """The lines of a deck after its title, without comments and with continuations joined."""
    text = path.read_text().split("\n", 1)
    try:
        return extracted.logical_lines(text[1] if len(text) > 1 else "")
    except extracted.NetlistError as error:
        raise CannotJudge(f"{path}: {error}") from None


def netlist_words(line):
    """A netlist line without its end-of-line comment, split into words."""
    return re.split(r";|\s\$\s", line, maxsplit=1)[0].split()


def read_netlist(path):
    """Every subcircuit of a netlist, by its name in lower case, with the rating that heads it."""
    text = path.read_text()
    raw = text.splitlines()
    try:
        lines = extracted.numbered_lines(text)
    except extracted.NetlistError as error:
        raise CannotJudge(f"{path}: {error}") from None
    try:
        blocks, _ = extracted.subcircuits(lines, path)
    except extracted.NetlistError as error:
        raise CannotJudge(str(error)) from None
    for number, line in lines:
        if netlist_words(line)[0].lower() in (".include", ".inc", ".lib"):
            raise CannotJudge(f"{path} line {number} reads another file ({line}), but a cell's netlist must hold "
                              f"every subcircuit that the cell uses")
    found = {}
    for block in blocks:
        if block.name.lower() in found:
            raise CannotJudge(f"{path} holds the subcircuit {block.name} twice")
        heading = []
        for above in reversed(raw[:block.number - 1]):
            if not above.startswith("*"):
                break
            heading.append(above)
        body = [line for _, line in block.body]
        found[block.name.lower()] = Subcircuit(block.name, read_rating(path, block.name, heading, body),
                                               tuple(instances(body)))
    return found


def read_rating(path, name, heading, body):
    """The rating of one subcircuit from the comment lines right above its .subckt line."""
    found = [line for line in heading if RATING_START.match(line)]
    if len(found) > 1:
        raise CannotJudge(f"{path} heads {name} with {len(found)} rating lines")
    if not found:
        if any(MOS.match(line) for line in body):
            raise CannotJudge(f"{path} holds MOS devices in {name} but no rating line above its .subckt line")
        return None
    match = RATING.match(found[0])
    if not match:
        raise CannotJudge(f"{path} heads {name} with a garbled rating line: {found[0]}")
    ma = float(match.group(1))
    if not ma > 0:
        raise CannotJudge(f"{path} rates {name} at {match.group(1)} mA, which is no rating")
    return Rating(ma, f"{match.group(2)} current")


def instances(lines):
    """(instance, cell) for every X line outside .control, the cell being its last word once the assignments are
    taken out."""
    found = []
    control = False
    for line in lines:
        words = netlist_words(line)
        if not words:
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control and head.startswith("x"):
            cells = [word for word in ASSIGNMENT.sub(" ", " ".join(words[1:])).split() if word.lower() != "params:"]
            if cells:
                found.append((words[0], cells[-1]))
    return found


def rated_devices(cell, path, library, netlist):
    """Every rated device of the cell reached by the instance names in path, the cell itself first and then in
    the order of its netlist at any depth. A netlist missing for a library cell fails, since nothing then tells
    whether it is rated, and a name that is no library cell and has no netlist is the kit's."""
    library = {name.lower() for name in library}
    where = netlist(cell)
    if not where.is_file():
        if cell.lower() in library:
            raise CannotJudge(f"the netlist of {cell} is missing ({where})")
        return []
    subcircuits = read_netlist(where)
    if cell.lower() not in subcircuits:
        raise CannotJudge(f"{where} holds no subcircuit {cell}")
    devices = []

    def walk(subcircuit, names, above):
        if subcircuit.rating:
            devices.append(Device(names, subcircuit.name, subcircuit.rating))
        for instance, used in subcircuit.instances:
            inner = subcircuits.get(used.lower())
            if inner is None:
                if used.lower() in library:
                    raise CannotJudge(f"{where} holds no subcircuit {used}, which {subcircuit.name} uses as {instance}")
                continue
            if used.lower() in above:
                raise CannotJudge(f"{where} uses {inner.name} inside itself ({instance} in {subcircuit.name})")
            walk(inner, (*names, instance), above | {used.lower()})

    walk(subcircuits[cell.lower()], tuple(path), {cell.lower()})
    return devices


def statements(lines):
    """{name in lower case: [(value text, line index)]} from every .param and .csparam of a load_..._ma figure;
    a parameter line that names such a figure and holds anything but assignments comes under ""."""
    found = {}
    for index, line in enumerate(lines):
        match = PARAM_LINE.match(re.split(r";|\s\$\s", line, maxsplit=1)[0])
        if not match or not re.search(r"load_\w+_ma", match.group(1), re.IGNORECASE):
            continue
        if ASSIGNMENT.sub("", match.group(1)).strip():
            found.setdefault("", []).append((line.strip(), index))
        for name, value in ASSIGNMENT.findall(match.group(1)):
            if LOAD_NAME.match(name):
                found.setdefault(name.lower(), []).append((value, index))
    return found


def stated_current(lines, found, device):
    """The current that the deck states for a device, in mA, or raises CannotJudge."""
    name = device.statement
    if "" in found:
        raise CannotJudge(f"garbled statement of a current: {found[''][0][0]!r}")
    given = found.get(name, [])
    if not given:
        raise CannotJudge(f"states no current for {device.instance}: it needs a line .param (or .csparam) {name} = N, "
                          f"in mA, that the deck uses")
    if len(given) > 1:
        raise CannotJudge(f"states {name} {len(given)} times")
    value, where = given[0]
    if not PLAIN.match(value):
        raise CannotJudge(f"states a garbled current {name} = {value}: it must be a plain number of mA")
    used = re.compile(rf"(?<![\w.]){re.escape(name)}(?!\w)", re.IGNORECASE)
    if not any(used.search(line) for index, line in enumerate(lines) if index != where):
        raise CannotJudge(f"states {name} = {value} but never uses it, so it may run at another current")
    return float(value)


@dataclass
class Config:
    benches: list
    cells: set
    schematic: str


def read_config(path, root):
    """The benches, library cells and schematic pattern of a configuration and the files it includes."""
    benches, cells, schematic = [], set(), None
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop(0)
        where = current if current.is_absolute() or current == Path(path) else root / current
        if where.resolve() in seen:
            continue
        seen.add(where.resolve())
        try:
            data = tomllib.loads(where.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CannotJudge(f"cannot read the configuration {where}: {error}") from None
        include = data.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        benches += data.get("bench", [])
        library = data.get("library", {})
        cells.update(library.get("cells", []))
        schematic = schematic or library.get("schematic")
    return Config(benches, cells, schematic or SCHEMATIC)


def judge(config_path, root=".", netlists=None):
    """Every finding of the configuration's benches, the overloads first and the worst of them first."""
    root = Path(root)
    config = read_config(config_path, root)

    def netlist(cell):
        return Path(netlists) / f"{cell}.spice" if netlists else root / config.schematic.format(cell=cell)

    findings = []
    for bench in config.benches:
        name = bench.get("name", "?")
        if "deck" in bench:
            findings += judge_deck(name, root / bench["deck"], config.cells, netlist)
        elif "command" in bench:
            findings += judge_command(name, bench, config.cells, netlist)
        else:
            findings.append(Finding(name, "CANNOT JUDGE", "the bench has neither a deck nor a command"))
    overloads = sorted((f for f in findings if f.verdict == "OVER"), key=lambda f: f.load, reverse=True)
    return overloads + [f for f in findings if f.verdict == "CANNOT JUDGE"] + \
        [f for f in findings if f.verdict == "PASS"]


def judge_deck(bench, path, library, netlist):
    if not path.is_file():
        return [Finding(bench, "CANNOT JUDGE", f"the deck {path} is missing")]
    try:
        lines = deck_lines(path)
    except CannotJudge as error:
        return [Finding(bench, "CANNOT JUDGE", str(error))]
    found = statements(lines)
    findings, quiet, named = [], [], {}
    for instance, cell in instances(lines):
        try:
            devices = rated_devices(cell, (instance,), library, netlist)
        except CannotJudge as error:
            findings.append(Finding(bench, "CANNOT JUDGE", str(error), instance, cell))
            continue
        if not devices:
            quiet.append(f"{cell} has no rating")
        for device in devices:
            try:
                # Refuse two instance paths that join to one name (Xa_xb.Xc and Xa.Xb_xc), since no
                # statement could tell them apart.
                other = named.setdefault(device.statement, device.instance)
                if other != device.instance:
                    raise CannotJudge(f"names {other} and {device.instance} alike, as {device.statement}")
                current = stated_current(lines, found, device)
            except CannotJudge as error:
                text = f"{path} {error}; {device.cell} is rated for {device.rating.ma:g} mA of {device.rating.kind}"
                findings.append(Finding(bench, "CANNOT JUDGE", text, device.instance, device.cell, 0.0,
                                        device.rating.ma))
                continue
            findings.append(load_finding(bench, device.instance, device.cell, current, device.rating))
    if quiet or not findings:
        text = "; ".join(quiet) if quiet else f"{path} instantiates no cell"
        findings.append(Finding(bench, "PASS", f"nothing to judge: {text}"))
    return findings


def judge_command(bench, entry, library, netlist):
    """A command states no current, so a cell that it names and that is rated or holds a rated device at any
    depth cannot be judged."""
    named = [entry["cell"]] if "cell" in entry else []
    named += [word for word in str(entry["command"]).split() if word in library and word not in named]
    findings, quiet = [], []
    for cell in named:
        try:
            devices = rated_devices(cell, (), library, netlist)
        except CannotJudge as error:
            findings.append(Finding(bench, "CANNOT JUDGE", str(error), "", cell))
            continue
        if not devices:
            quiet.append(f"{cell} has no rating")
        for device in devices:
            held = f"{cell} holds {device.cell} as {device.instance}," if device.path else f"{cell} is"
            text = f"a command states no current, and {held} rated for {device.rating.ma:g} mA of {device.rating.kind}"
            findings.append(Finding(bench, "CANNOT JUDGE", text, device.instance, device.cell, 0.0, device.rating.ma))
    if quiet or not findings:
        text = "; ".join(quiet) if quiet else "it names no cell"
        findings.append(Finding(bench, "PASS", f"a command, nothing to judge: {text}"))
    return findings


def load_finding(bench, instance, cell, current, rating):
    if current > rating.ma:
        text = f"{current:g} mA of {rating.kind}, past its rating of {rating.ma:g} mA by {percent(current, rating.ma)}"
        return Finding(bench, "OVER", text, instance, cell, current, rating.ma)
    text = f"{current:g} mA of {rating.kind}, within its rating of {rating.ma:g} mA"
    return Finding(bench, "PASS", text, instance, cell, current, rating.ma)


def percent(current, rating):
    return f"{100 * (current / rating - 1):.3g}%"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m guardtile.loads", description=__doc__.splitlines()[0])
    parser.add_argument("config", help="a signoff configuration, its paths relative to the current folder")
    parser.add_argument("--netlists", help="a folder of CELL.spice in place of the configuration's schematics")
    arguments = parser.parse_args(argv)
    try:
        findings = judge(arguments.config, ".", arguments.netlists)
    except CannotJudge as error:
        print(f"loads CANNOT JUDGE {arguments.config}: {error}")
        return CANNOT_JUDGE
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        print(f"loads CRASH {arguments.config}: {type(error).__name__}: {error}")
        return CRASH
    widths = (max((len(f.bench) for f in findings), default=0),
              max((len(f"{f.instance} {f.cell}".strip() or "-") for f in findings), default=0),
              max((len(f.verdict) for f in findings), default=0))
    for finding in findings:
        print(finding.line(widths))
    over = [f for f in findings if f.verdict == "OVER"]
    unjudged = [f for f in findings if f.verdict == "CANNOT JUDGE"]
    counts = (f"{len({f.bench for f in over})} of {len({f.bench for f in findings})} benches drive a cell past its "
              f"rating, {len({f.bench for f in unjudged})} cannot be judged")
    if over:
        worst = over[0]
        print(f"loads FAIL: {counts}; worst {worst.bench}: {worst.cell} ({worst.instance}) at {worst.current_ma:g} mA, "
              f"rated for {worst.rating_ma:g} mA, past it by {percent(worst.current_ma, worst.rating_ma)}")
        return OVER
    if unjudged:
        print(f"loads CANNOT JUDGE: {counts}; first {unjudged[0].bench}: {unjudged[0].text}")
        return CANNOT_JUDGE
    print(f"loads PASS: {counts}")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
