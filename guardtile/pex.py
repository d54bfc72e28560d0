"""The project's extraction route for cells that hold spirals: python3 -m guardtile.pex CELL [CELL ...].

Magic has no inductor device, so on its own it reads a spiral as a wire and
shorts LA to LB. We give it a device view instead: each spiral cell keeps its
leads, ring and labels but loses its TopMetal1, TopVia2 and TopMetal2 inside
the IND marker (the metal that the kit's LVS deck also leaves out of its
connectivity), and Magic extracts it as a primitive device cell whose
parameters we measure from the drawn geometry. Every other subcell is
flattened into the top cell with its labels removed. Magic then extracts
resistance and capacitance with the commands that signoff uses for its own
"rc" netlists, and we rename each spiral's call to the model subcircuit
inductor2 with its ports in the order LA LB SUB. The primitive's own shapes
carry no parasitics, so the winding, its leads and their oxide capacitance
are counted once, in the model. Each kit MOSFET is matched to its device in
the schematic and written with pre_layout=0 and that device's rfmode, as
signoff writes them in its own extractions.
"""

import multiprocessing
import os
import re
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from guardtile import extracted, netlist, tech
from guardtile.spiral import Outline, landing_cuts

MODEL = "inductor2"
OUT = Path("build/pex")
GDS = Path("build/gds")
SCHEMATIC = Path("build/netlist")

WINDING = ("TopMetal1", "TopVia2", "TopMetal2")
FINISHED = "SCRIPT FINISHED"

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MAGIC_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}
SCHEMATIC_PARAMETERS = {"w", "l", "ng", "rfmode"}
PIECE = re.compile(r"^(.+)\.[tn]\d+$")


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class SpiralDevice:
    """One spiral cell as the route measures it, lengths in nm."""
    cell: str
    w: int
    s: int
    d: int
    turns: int
    lead: int

    def parameters(self):
        return {"w": netlist.um(self.w), "s": netlist.um(self.s), "d": netlist.um(self.d),
                "nr_r": self.turns, "lead": netlist.um(self.lead)}

    def property_text(self):
        return "primitive " + " ".join(f"{key}={netlist.format_value(value)}"
                                       for key, value in self.parameters().items())


def layer_region(cell, name):
    """The cell's own shapes on a layer, not those of its subcells."""
    index = cell.layout().find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.shapes(index))


def is_spiral(cell):
    """A cell that carries an IND marker and the text inductor2, as the kit's deck recognises a spiral."""
    index = cell.layout().find_layer(*tech.LAYERS["TEXT"])
    if index is None or layer_region(cell, "IND").is_empty():
        return False
    return any(shape.text_string == MODEL for shape in cell.shapes(index).each(kdb.Shapes.STexts))


def measure(cell):
    """w, s, d, turns and lead of a spiral cell, read from its winding, which must be what the model describes.

    The turns are the TopMetal2 pieces inside the marker and d follows from
    the outer extent with that count, as the kit's deck reads them. w and s
    come from the rings where the marker's centre line crosses them. The
    model takes one w for every ring, underpass and lead and a full TopVia2
    array on every landing, and neither the deck nor spiral_path sees a thin
    ring or a missing cut, so a drawing that differs is refused here.
    """
    marker = layer_region(cell, "IND").merged()
    if marker.count() != 1:
        raise RouteError(f"{cell.name}: a spiral cell holds one IND marker, not {marker.count()}")
    metal = layer_region(cell, "TopMetal2").merged()
    inside = (metal & marker).merged()
    turns = inside.count()
    if turns < 1:
        raise RouteError(f"{cell.name}: no TopMetal2 inside the IND marker")
    box = marker.bbox()
    centre = box.center()
    centre_y2 = box.bottom + box.top

    # ring widths and spaces on the centre line
    line = kdb.Region(kdb.Box(box.left, centre.y - 1, box.right, centre.y + 1))
    crossed = sorted((piece.bbox() for piece in (inside & line).merged().each()), key=lambda piece: piece.left)
    if len(crossed) != 2 * turns:
        raise RouteError(f"{cell.name}: the marker's centre line crosses {len(crossed)} pieces of TopMetal2, "
                         f"not the {2 * turns} of {turns} turns")
    widths = sorted({piece.width() for piece in crossed})
    if len(widths) > 1:
        raise RouteError(f"{cell.name}: the turns are not all one width, the centre line crosses rings of "
                         f"{' and '.join(microns(width) for width in widths)} um")
    w = widths[0]
    sides = (crossed[:turns], crossed[turns:])
    spaces = sorted({right.left - left.right for side in sides for left, right in zip(side, side[1:])})
    if len(spaces) > 1:
        raise RouteError(f"{cell.name}: the spaces between turns differ, "
                         f"{' and '.join(microns(space) for space in spaces)} um on the centre line")

    # leads
    leads = sorted((metal - marker).merged().each(), key=lambda piece: piece.bbox().left)
    if len(leads) != 2:
        raise RouteError(f"{cell.name}: a spiral has two leads outside its marker, not {len(leads)}")
    left, right = (piece.bbox() for piece in leads)
    if left.width() != right.width() or left.bottom != right.bottom:
        raise RouteError(f"{cell.name}: the leads differ ({left} and {right}), so they cannot be read")
    if left.top != box.bottom or right.top != box.bottom:
        raise RouteError(f"{cell.name}: a lead does not leave the marker at its bottom edge")
    if left.width() != w:
        raise RouteError(f"{cell.name}: the winding is {microns(w)} um wide and its leads {microns(left.width())} um")
    gap = right.left - left.right
    s = spaces[0] if spaces else gap
    if gap != s:
        raise RouteError(f"{cell.name}: the leads are {microns(gap)} um apart and the turns {microns(s)} um")

    for layer in ("TopMetal2", "TopMetal1"):
        narrow = (layer_region(cell, layer) & marker).merged().width_check(w)
        if not narrow.is_empty():
            where = next(narrow.each()).bbox().center()
            raise RouteError(f"{cell.name}: {layer} inside the marker is narrower than the winding's "
                             f"{microns(w)} um at ({microns(where.x)}, {microns(where.y)}) um")

    top = inside.bbox().top
    outer = 2 * top - centre_y2
    lead = centre_y2 - top - left.bottom
    d = outer - 2 * turns * w - 2 * (turns - 1) * s
    if min(d, lead) <= 0:
        raise RouteError(f"{cell.name}: cannot read the spiral (w {w}, s {s}, d {d}, lead {lead} nm)")
    device = SpiralDevice(cell.name, w, s, d, turns, lead)
    check_landings(cell, device, marker, centre)
    return device


def check_landings(cell, device, marker, centre):
    """Every landing of every underpass covered by both metals and holding the model's TopVia2 array, and no
    cut inside the marker elsewhere."""
    outline = Outline(device.w, device.s, device.d, device.turns, device.lead)
    expected = landing_cuts(device.w)
    cuts = layer_region(cell, "TopVia2") & marker
    top2, top1 = layer_region(cell, "TopMetal2"), layer_region(cell, "TopMetal1")
    landed = kdb.Region()
    for crossing in outline.crossovers:
        for x0, y0, x1, y1 in outline.crossing_shapes(crossing)[3]:
            area = kdb.Region(kdb.Box(x0, y0, x1, y1).moved(centre.x, centre.y))
            spot = area.bbox().center()
            name = (f"the {'left' if spot.x < centre.x else 'right'} landing of the crossover between turns "
                    f"{crossing.outer + 1} and {crossing.outer + 2} ({'top' if crossing.side > 0 else 'bottom'}, "
                    f"at {microns(spot.x)}, {microns(spot.y)} um)")
            for layer, region in (("TopMetal2", top2), ("TopMetal1", top1)):
                if not (area - region).is_empty():
                    raise RouteError(f"{cell.name}: {layer} does not cover {name}")
            found = cuts.inside(area).count()
            if found != expected:
                raise RouteError(f"{cell.name}: {name} holds {cuts_text(found)}, where the model assumes "
                                 f"{expected} for w = {microns(device.w)} um")
            landed += area
    stray = cuts.not_inside(landed)
    if not stray.is_empty():
        box = stray.bbox()
        raise RouteError(f"{cell.name}: {cuts_text(stray.count())} inside the marker on no landing, within "
                         f"({microns(box.left)} to {microns(box.right)}, "
                         f"{microns(box.bottom)} to {microns(box.top)}) um")


def cuts_text(count):
    return f"{count} TopVia2 {'cut' if count == 1 else 'cuts'}"


@dataclass(frozen=True)
class Finger:
    """A kit MOSFET by what the schematic and Magic both name: model, w and l in nm, and the ports of the top
    cell on its gate, channel and bulk ("" for a net inside the cell). Drain and source are one channel."""
    model: str
    w: int
    l: int
    gate: str
    channel: tuple
    bulk: str

    @classmethod
    def of(cls, model, assignments, nodes, net):
        drain, gate, source, bulk = (net(node) for node in nodes)
        return cls(model, nanometres(assignments["w"]), nanometres(assignments["l"]), gate,
                   tuple(sorted((drain, source))), bulk)

    def text(self):
        name = lambda net: net or "an inner net"
        return (f"{self.model} w={microns(self.w)}u l={microns(self.l)}u with gate on {name(self.gate)}, "
                f"channel on {' and '.join(map(name, self.channel))} and bulk on {name(self.bulk)}")


def nanometres(text):
    try:
        return round(extracted.value_of(text) * 1e9)
    except extracted.NetlistError as error:
        raise RouteError(str(error)) from None


def microns(nm):
    return f"{nm / 1000:g}"


def device_view(source, top_name, target):
    """Writes the GDS that Magic reads, and returns the spirals it holds as devices."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell(top_name)
    if top is None:
        raise RouteError(f"{source} holds no cell {top_name}")
    if is_spiral(top):
        raise RouteError(f"{top_name} is a spiral itself; the route extracts a cell that holds spirals")

    spirals = {}
    for instance in list(top.each_inst()):
        child = instance.cell
        if is_spiral(child):
            if child.name not in spirals:
                spirals[child.name] = measure(child)
            continue
        if any(is_spiral(layout.cell(index)) for index in child.called_cells()):
            raise RouteError(f"{top_name}: {child.name} holds a spiral below it; place spirals in the top cell")
        for index in [child.cell_index(), *child.called_cells()]:
            for layer in layout.layer_indexes():
                shapes = layout.cell(index).shapes(layer)
                for text in list(shapes.each(kdb.Shapes.STexts)):
                    shapes.erase(text)
        instance.flatten()
    if not spirals:
        raise RouteError(f"{top_name} holds no spiral; signoff extracts such a cell itself")

    # the top cell's own wiring must stay out of every marker, where neither the deck nor this route sees it
    for name in spirals:
        spiral = layout.cell(name)
        for instance in top.each_inst():
            if instance.cell_index != spiral.cell_index():
                continue
            marker = layer_region(spiral, "IND").transformed(instance.cplx_trans)
            for layer in tech.METALS:
                if not (layer_region(top, layer) & marker).is_empty():
                    raise RouteError(f"{top_name}: {layer} of the top cell lies inside the IND marker of {name}")
        marker = layer_region(spiral, "IND")
        for layer in WINDING:
            index = layout.find_layer(*tech.LAYERS[layer])
            if index is None:
                continue
            kept = kdb.Region(spiral.shapes(index)) - marker
            spiral.shapes(index).clear()
            spiral.shapes(index).insert(kept)

    layout.cleanup([top.cell_index()])
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return list(spirals.values())


def magic_script(gds, top_name, spirals, output):
    """Magic's commands: signoff's own for an "rc" netlist, with each spiral cell made a primitive device."""
    lines = ["crashbackups stop", "if {[catch {", "drc off", f'gds read "{gds}"',
             f'if {{[cellname list exists "{top_name}"] eq 0}} {{ error {{the cell {top_name} was not read}} }}']
    for spiral in spirals:
        lines.append(f'cellname property {spiral.cell} device "{spiral.property_text()}"')
    lines += [
        f"load {top_name}", "select top cell", "expand",
        "extract do local", "ext2spice lvs",
        # hierarchy on keeps the primitive spirals as calls; every other cell is flat already
        "ext2spice hierarchy on", "ext2spice subcircuit top on", "ext2spice cthresh 0",
        "extresist simplify off", "port makeall", "extract all",
        "extresist threshold 0", "extresist tolerance 1e-6", "extresist all",
        "ext2spice extresist on", f"ext2spice -o {output}",
        f'}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\n{FINISHED}" }}',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run_magic(folder, script):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise RouteError(f"Magic's set-up for the kit is missing: {rcfile}")
    (folder / "extract.tcl").write_text(script)
    with open(folder / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "extract.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RouteError(f"Magic exited with {result.returncode} (a negative code is a signal); see {folder}/extract.log")
    if FINISHED not in text or "\nError:" in text:
        raise RouteError(f"Magic did not finish its script; see {folder}/extract.log")


PORT = re.compile(r'^port\s+"([^"]+)"\s+(\d+)\s', re.MULTILINE)


def port_order(ext_file):
    """The spiral cell's ports in the order that ext2spice writes its calls: by index."""
    if not ext_file.is_file():
        raise RouteError(f"Magic wrote no {ext_file.name}")
    ports = sorted(PORT.findall(ext_file.read_text()), key=lambda item: int(item[1]))
    names = [name for name, _ in ports]
    if sorted(names) != ["LA", "LB", "SUB"]:
        raise RouteError(f"{ext_file.name}: the spiral's ports are {names}, not LA, LB and SUB")
    return names


def read_schematic(path, cell):
    """The ports of the schematic's cell, and every kit MOSFET in it at any depth with its rfmode (None where it
    has none)."""
    if not Path(path).is_file():
        raise RouteError(f"no {path}")
    try:
        lines = extracted.numbered_lines(Path(path).read_text())
        blocks, _ = extracted.subcircuits(lines, path)
    except extracted.NetlistError as error:
        raise RouteError(str(error)) from None
    headers, ports, opening = {}, {}, dict(lines)
    for block in blocks:
        if block.name in headers:
            raise RouteError(f"{path} holds the subcircuit {block.name} twice")
        headers[block.name], ports[block.name] = block, opening[block.number].split()[2:]
    if cell not in headers:
        raise RouteError(f"{path} holds no subcircuit {cell}")
    fingers = []

    def walk(block, nets, above):
        def net(node):
            return nets.get(node, "")

        for number, line in block.body:
            words = line.split()
            if words[0][0].lower() != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise RouteError(f"{path}, line {number}: cannot read {line!r}")
            used = nodes.pop()
            if used in MOSFETS:
                assignments = dict(word.split("=", 1) for word in words if "=" in word)
                if len(nodes) != 4 or not {"w", "l"} <= set(assignments) <= SCHEMATIC_PARAMETERS:
                    raise RouteError(f"{path}, line {number}: cannot match {line!r} to an extracted device")
                if assignments.get("ng", "1") != "1":
                    raise RouteError(f"{path}, line {number}: {words[0]} has ng={assignments['ng']}, where Magic "
                                     f"writes a device per finger")
                fingers.append((Finger.of(used, assignments, nodes, net), assignments.get("rfmode")))
            elif used in headers:
                if used in above:
                    raise RouteError(f"{path}, line {number}: {used} is used inside itself")
                if len(nodes) != len(ports[used]):
                    raise RouteError(f"{path}, line {number}: {words[0]} gives {used} {len(nodes)} nodes, "
                                     f"not {len(ports[used])}")
                walk(headers[used], {formal: net(node) for formal, node in zip(ports[used], nodes)},
                     above | {used})

    walk(headers[cell], {port: port for port in ports[cell]}, {cell})
    return ports[cell], fingers


def matched_switches(found, schematic, where):
    """The switches that each extracted finger takes from its schematic device. The extraction must hold the
    schematic's fingers exactly, and fingers alike in all that both name must agree in rfmode."""
    wanted, got = Counter(finger for finger, _ in schematic), Counter(found)
    differences = [f"the extraction holds {got[finger]} {finger.text()}, where the schematic holds {wanted[finger]}"
                   for finger in sorted(wanted.keys() | got.keys(), key=Finger.text) if wanted[finger] != got[finger]]
    if differences:
        raise RouteError(f"{where}: {'; '.join(differences)}")
    modes = {}
    for finger, mode in schematic:
        modes.setdefault(finger, set()).add(mode)
    switches = {}
    for finger, found_modes in modes.items():
        if len(found_modes) > 1:
            raise RouteError(f"{where}: the schematic gives {finger.text()} more than one rfmode, so the extraction "
                             f"cannot tell which finger takes which")
        mode = found_modes.pop()
        switches[finger] = ["pre_layout=0"] + ([] if mode is None else [f"rfmode={mode}"])
    return switches


def netlist_lines(path):
    try:
        return extracted.logical_lines(Path(path).read_text())
    except extracted.NetlistError as error:
        raise RouteError(f"{path}: {error}") from None


def rewrite(raw, top_name, ports, spirals, orders, schematic):
    """The netlist as the route hands it on: the schematic's port order, each spiral as inductor2 and each finger
    with the switches of its schematic device, schematic being the fingers that read_schematic gives."""
    by_cell = {spiral.cell: spiral for spiral in spirals}
    found = {name: 0 for name in by_cell}
    out, fingers, inside, seen_top = [], {}, False, False

    def port(node):
        piece = PIECE.match(node)
        base = piece.group(1) if piece and node not in ports else node
        return base if base in ports else ""

    for line in netlist_lines(raw):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != top_name or seen_top:
                raise RouteError(f"{raw}: unexpected subcircuit {words[1]}")
            if sorted(words[2:]) != sorted(ports):
                raise RouteError(f"{raw}: ports {words[2:]} are not the schematic's {ports}")
            seen_top, inside = True, True
            out.append(f".subckt {top_name} {' '.join(ports)}")
        elif keyword == ".ends":
            inside = False
            out.append(".ends")
        elif keyword == ".end":
            continue
        elif not inside:
            raise RouteError(f"{raw}: {line!r} lies outside the subcircuit")
        elif keyword[0] in "rc":
            if "$" in words:
                words = words[:words.index("$")]
            if len(words) != 4:
                raise RouteError(f"{raw}: cannot read {line!r}")
            out.append(" ".join(words))
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise RouteError(f"{raw}: cannot read {line!r}")
            model = nodes.pop()
            if model in by_cell:
                if len(nodes) != 3:
                    raise RouteError(f"{raw}: spiral call {line!r} has {len(nodes)} nodes, not 3")
                found[model] += 1
                named = dict(zip(orders[model], nodes))
                instance = netlist.Instance(words[0], (named["LA"], named["LB"], named["SUB"]), MODEL,
                                            by_cell[model].parameters())
                out.append(instance.line())
            elif model in MOSFETS:
                assignments = dict(word.split("=", 1) for word in words if "=" in word)
                if len(nodes) != 4 or set(assignments) != MAGIC_PARAMETERS:
                    raise RouteError(f"{raw}: cannot read {line!r}")
                fingers[len(out)] = Finger.of(model, assignments, nodes, port)
                out.append(line)
            else:
                out.append(line)
        else:
            raise RouteError(f"{raw}: cannot read {line!r}")
    if not seen_top:
        raise RouteError(f"{raw} holds no subcircuit {top_name}")
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise RouteError(f"{raw}: Magic wrote no call of the spiral {', '.join(missing)}")
    switches = matched_switches(list(fingers.values()), schematic, raw)
    for index, finger in fingers.items():
        out[index] = " ".join([out[index], *switches[finger]])
    return out


def extract(cell, gds_dir=GDS, schematic_dir=SCHEMATIC, out=OUT):
    """Runs the route on one cell and returns the path of its netlist."""
    gds_dir, schematic_dir, out = Path(gds_dir), Path(schematic_dir), Path(out)
    source = gds_dir / f"{cell}.gds"
    schematic = schematic_dir / f"{cell}.spice"
    for path in (source, schematic):
        if not path.is_file():
            raise RouteError(f"no {path}")
    folder = (out / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)

    spirals = device_view(source, cell, folder / "device_view.gds")
    run_magic(folder, magic_script("device_view.gds", cell, spirals, "magic.spice"))
    orders = {spiral.cell: port_order(folder / f"{spiral.cell}.ext") for spiral in spirals}
    raw = folder / "magic.spice"
    if not raw.is_file():
        raise RouteError(f"Magic wrote no netlist for {cell}; see {folder}/extract.log")
    ports, fingers = read_schematic(schematic, cell)
    lines = rewrite(raw, cell, ports, spirals, orders, fingers)
    header = (f"* {target}, written by python3 -m guardtile.pex from Magic's extraction of {source}, "
              f"with {', '.join(spiral.cell for spiral in spirals)} as {MODEL}")
    target.write_text("\n".join([header, *lines]) + "\n")
    return target


def extract_logged(cell):
    start = time.perf_counter()
    try:
        path = extract(cell)
    except RouteError as error:
        return cell, None, str(error), time.perf_counter() - start
    return cell, path, "", time.perf_counter() - start


def main(argv):
    """Extracts the cells named, or every cell of the set that the route serves, one Magic run per core."""
    from guardtile import cellset
    cells = argv[1:] or cellset.own_extraction()
    workers = max(1, min(len(cells), len(os.sched_getaffinity(0))))
    with multiprocessing.Pool(workers) as pool:
        results = pool.map(extract_logged, cells, chunksize=1)
    failed = 0
    for cell, path, error, seconds in results:
        if path is None:
            failed += 1
            print(f"pex FAIL {cell}: {error}", file=sys.stderr)
        else:
            print(f"pex {cell}: {path} in {seconds:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
