"""The project's extraction route for cells that hold spirals (guardtile.pex), on the spirals' test cells.

The route's netlist must hold each spiral as one call of inductor2 with the
sizes read from its winding, and it must keep every capacitor that Magic
finds on each net of the wiring while leaving the winding to the model, so
that the spiral's own metal is counted once. Each finger must carry the model
switches that signoff writes for its device. The route refuses a spiral that
the model does not describe, such as a thin ring or a landing with a cut
missing, and fingers that it cannot match to the schematic. Deliberate test
bugs, applied to a copy of the package, show that these tests fail when the
spiral's call, the wiring capacitance or the fingers' switches are lost, and
that the build fails on such a drawing.
"""

import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from guardtile import cellset, extracted, netlist, pex, spice, tech
from guardtile.primitives.rfnmos import rfnmos
from guardtile.primitives.spiral import spiral
from guardtile.spiral import Outline, PiModel, SpiralError
from guardtile.testcells import spiral_gate

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "pex"
FAULTS = REPO / "tests" / "faults"
TEST_CELLS = [arguments for primitive, arguments in cellset.CELLS if primitive is spiral_gate]
THREE_TURNS = dict(w=6.0, s=2.0, d=60.0, turns=3)
CALL = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor2\s+(.*)$", re.MULTILINE)


def write_cell(cell, folder):
    cell.write_gds(folder / "build" / "gds" / f"{cell.name}.gds")
    cell.write_spice(folder / "build" / "netlist" / f"{cell.name}.spice")


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """Draws a test cell and runs the route on it once; returns (cell, netlist path, run folder)."""
    done = {}

    def run(arguments):
        cell = spiral_gate(**arguments)
        if cell.name not in done:
            folder = tmp_path_factory.mktemp("pex")
            write_cell(cell, folder)
            path = pex.extract(cell.name, folder / "build" / "gds", folder / "build" / "netlist",
                               folder / "build" / "pex")
            done[cell.name] = (cell, path, folder / "build" / "pex" / cell.name)
        return done[cell.name]

    return run


# ---- what the netlist holds

def spiral_calls(path):
    """Each inductor2 call as (nodes, parameters); a route that lost the spiral gives none."""
    return [((la, lb, sub), dict(word.split("=") for word in rest.split()))
            for _, la, lb, sub, rest in CALL.findall(Path(path).read_text())]


def check_spiral_call(path, arguments, lead=20.0):
    """The netlist holds the spiral exactly once, between IN and G over VSS, with its drawn sizes and leads."""
    calls = spiral_calls(path)
    assert len(calls) == 1, f"{path} holds {len(calls)} calls of inductor2"
    nodes, parameters = calls[0]
    assert nodes == ("IN", "G", "VSS")
    drawn = {"w": arguments["w"], "s": arguments["s"], "d": arguments["d"], "lead": lead}
    expected = {key: netlist.format_value(netlist.Micron(value)) for key, value in drawn.items()}
    expected["nr_r"] = str(arguments["turns"])
    assert parameters == expected


@pytest.mark.parametrize("arguments", TEST_CELLS, ids=lambda arguments: f"{arguments['turns']}t")
def test_each_spiral_is_its_model_with_its_leads(routed, arguments):
    _, path, _ = routed(arguments)
    check_spiral_call(path, arguments)
    first = path.read_text().splitlines()[0]
    assert first.startswith(f"* {path}, written by python3 -m guardtile.pex")


def test_ports_follow_the_schematic(routed):
    cell, path, _ = routed(THREE_TURNS)
    ports, _ = extracted.read(path, cell.name)
    assert ports == cell.subckt.ports


@pytest.mark.parametrize("arguments", [
    *[arguments | dict(lead=20.0) for _, arguments in cellset.CELLS if _ is spiral],
    dict(w=6.0, s=2.0, d=60.0, turns=3, lead=35.0),
    dict(w=5.0, s=5.0, d=71.55, turns=2, lead=100.0),
], ids=str)
def test_measure_reads_the_drawn_geometry(arguments):
    cell = spiral(**arguments)
    outline = Outline.from_um(arguments["w"], arguments["s"], arguments["d"], arguments["turns"], arguments["lead"])
    device = pex.measure(cell.top)
    assert (device.w, device.s, device.d, device.turns, device.lead) == (
        outline.w, outline.s, outline.d, outline.turns, outline.lead)


def test_one_cut_on_each_landing_takes_the_three_turn_spiral_under_the_q_row():
    """What the cut count is worth: -1/Y12 of the model at 24 GHz and 125 C with the full arrays and with one
    cut on each of the four landings, against the spiral_q row's 15."""
    full = PiModel.of(6.0, 2.0, 60.0, 3, 20.0)

    class OneCut(PiModel):
        vias = 1

    thin = OneCut(full.w, full.s, full.d, full.turns, full.lead, full.tech, full.ladder)
    q = []
    for model in (full, thin):
        series = -1 / model.admittance(24e9, 125.0)[0][1]
        q.append(series.imag / series.real)
    assert [round(value, 2) for value in q] == [16.73, 10.97]
    assert thin.dc_parts(125.0)["vias"] - full.dc_parts(125.0)["vias"] == pytest.approx(5.26, abs=0.005)


def test_measure_reads_spirals_drawn_over_the_range():
    """Spirals drawn at sizes from a fixed seed over the generator's range are read exactly and none is refused,
    since a refusal fails the build."""
    generator = random.Random(26)
    read = 0
    for _ in range(200):
        arguments = dict(w=generator.choice([2.0, 3.0, 4.5, 6.0, 10.0, 15.0, 30.0]),
                         s=generator.choice([2.0, 2.5, 4.0, 6.0]), d=round(generator.uniform(20.0, 300.0), 2),
                         turns=generator.randint(1, 8), lead=generator.choice([12.0, 20.0, 60.0, 120.0]))
        try:
            cell = spiral(**arguments)
        except SpiralError:
            continue
        outline = Outline.from_um(**arguments)
        device = pex.measure(cell.top)
        assert (device.w, device.s, device.d, device.turns, device.lead) == (
            outline.w, outline.s, outline.d, outline.turns, outline.lead), arguments
        read += 1
        if read == 25:
            break
    assert read == 25


# ---- the winding counted once

def net_capacitance_ff(path, cell, net):
    """Capacitance from a net (with its pieces) to every other node, 0 where no capacitor touches it."""
    _, elements = extracted.read(path, cell)
    try:
        return extracted.capacitance(elements, net) * 1e15
    except extracted.NetlistError as error:
        if "no capacitor joins" in str(error):
            return 0.0
        raise


def total_capacitance_ff(path, cell):
    _, elements = extracted.read(path, cell)
    return sum(item.value for item in elements if item.name.upper().startswith("C")) * 1e15


@pytest.fixture(scope="module")
def wiring(routed):
    """Magic's extraction of the same device view with the spiral taken out: the wiring outside the marker."""
    cell, _, folder = routed(THREE_TURNS)
    layout = kdb.Layout()
    layout.read(str(folder / "device_view.gds"))
    top = layout.cell(cell.name)
    for instance in list(top.each_inst()):
        instance.delete()
    layout.cleanup([top.cell_index()])
    bare = folder.parent / "wiring"
    bare.mkdir()
    layout.write(str(bare / "wiring.gds"))
    pex.run_magic(bare, pex.magic_script("wiring.gds", cell.name, [], "magic.spice"))
    schematic = pex.read_schematic(folder.parents[1] / "netlist" / f"{cell.name}.spice", cell.name)[1]
    lines = pex.rewrite(bare / "magic.spice", cell.name, list(cell.subckt.ports), [], {}, schematic)
    (bare / "wiring.spice").write_text("\n".join(lines) + "\n")
    return bare / "wiring.spice"


# A net whose wiring is small, such as IN (about 0.2 fF), is held to this instead of 5%.
FLOOR_FF = 0.02


def check_wiring_kept(path, magic_path, cell):
    """Every net of the route's netlist carries what Magic's own netlist of the device view carries on it, within
    5% or FLOOR_FF. Magic's netlist is read as it was written, not through the route's rewrite."""
    for net in cell.subckt.ports:
        routed_ff = net_capacitance_ff(path, cell.name, net)
        magic_ff = net_capacitance_ff(magic_path, cell.name, net)
        assert abs(routed_ff - magic_ff) <= max(0.05 * magic_ff, FLOOR_FF), (
            f"{net}: {routed_ff:.4f} fF in the route's netlist against {magic_ff:.4f} fF in Magic's")


def check_counted_once(path, wiring_path, cell):
    """IN and G carry nothing of the winding, whose oxide capacitance is in the model, and the whole netlist keeps
    the wiring that Magic finds with the spiral removed."""
    half_oxide = PiModel.of(cell.params["w"], cell.params["s"], cell.params["d"], cell.params["turns"],
                            cell.params["lead"]).oxide_capacitance * 1e15 / 2
    for net in ("IN", "G"):
        routed_ff = net_capacitance_ff(path, cell.name, net)
        outside_ff = net_capacitance_ff(wiring_path, cell.name, net)
        assert abs(routed_ff - outside_ff) < 0.05 * half_oxide, (
            f"{net}: {routed_ff:.3f} fF in the route's netlist, {outside_ff:.3f} fF with the spiral removed, "
            f"against half the oxide capacitance of {half_oxide:.2f} fF")
    routed_total, outside_total = total_capacitance_ff(path, cell.name), total_capacitance_ff(wiring_path, cell.name)
    assert spice.agree(routed_total, outside_total, 0.05), (
        f"the route keeps {routed_total:.2f} fF of the {outside_total:.2f} fF of wiring with the spiral removed")


@pytest.mark.parametrize("arguments", TEST_CELLS, ids=lambda arguments: f"{arguments['turns']}t")
def test_every_net_keeps_its_wiring(routed, arguments):
    cell, path, folder = routed(arguments)
    check_wiring_kept(path, folder / "magic.spice", cell)


def test_the_winding_is_counted_once(routed, wiring):
    cell, path, _ = routed(THREE_TURNS)
    check_counted_once(path, wiring, cell)
    # where the model's oxide capacitance would sit if the winding were extracted as well
    assert PiModel.of(6.0, 2.0, 60.0, 3, 20.0).oxide_capacitance * 1e15 / 2 > 20.0


def test_the_notes_wiring_table_is_the_routes(routed, wiring):
    """doc/spiral.md's table of the three-turn test cell's nets, at the 1 aF it prints."""
    cell, path, folder = routed(THREE_TURNS)
    text = (REPO / "doc" / "spiral.md").read_text()
    rows = re.findall(r"^\| (IN|G|D|S|VSS) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|$", text, re.MULTILINE)
    assert [row[0] for row in rows] == list(cell.subckt.ports)
    for net, *printed in rows:
        found = [net_capacitance_ff(netlist_path, cell.name, net) for netlist_path in
                 (path, folder / "magic.spice", wiring)]
        assert [f"{value:.3f}" for value in found] == printed, net


# ---- the fingers' model switches

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def is_finger(words):
    """Whether a netlist line's words call a kit MOSFET, the last word that is no assignment."""
    nodes = [word for word in words[1:] if "=" not in word]
    return bool(words) and words[0][0].lower() == "x" and bool(nodes) and nodes[-1] in MOSFETS


def finger_switches(path):
    """(w, l, the other assignments) of every kit MOSFET line of a netlist, in its order."""
    fingers = []
    for line in extracted.logical_lines(Path(path).read_text()):
        words = line.split()
        if not is_finger(words):
            continue
        assignments = dict(word.split("=", 1) for word in words if "=" in word)
        switches = {key: value for key, value in assignments.items() if key not in SIZES}
        fingers.append((assignments["w"], assignments["l"], switches))
    return fingers


@pytest.fixture(scope="module")
def signoffs_fingers(extract):
    """The fingers of rfnmos_8x4 as signoff's own extraction of that cell writes them."""
    fingers = finger_switches(extract("rfnmos_8x4")["rfnmos_8x4"])
    assert fingers == [("4u", "0.13u", {"pre_layout": "0", "rfmode": "1"})] * 8
    return fingers


@pytest.mark.parametrize("arguments", TEST_CELLS, ids=lambda arguments: f"{arguments['turns']}t")
def test_every_finger_carries_the_switches_that_signoff_writes_for_its_device(routed, signoffs_fingers, arguments):
    """The route writes each finger of rfnmos_8x4 as signoff's own extraction of that cell does, so the kit's
    card takes the RF network and the extracted wiring in place of its own estimate."""
    _, path, _ = routed(arguments)
    check_switches(path, signoffs_fingers)


def check_switches(path, expected):
    found = finger_switches(path)
    assert found == expected, f"{path} writes the first finger as {found[:1]}, signoff as {expected[:1]}"


def with_switches(text):
    """A netlist's text with pre_layout=0 rfmode=1 on every kit MOSFET line, in place of any it had."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if is_finger(words):
            words = [word for word in words if word.split("=")[0] not in ("pre_layout", "rfmode")]
            line = " ".join([*words, "pre_layout=0", "rfmode=1"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def input_impedance(path, folder):
    """Z at IN of the three-turn test cell at 24 GHz, TT and 27 C, with the device at 4.8 mA."""
    bench = (CASES / "input_impedance.sp").read_text().splitlines()
    deck = [bench[0].lstrip("* "), *spice.corner_lines("tt", 27.0),
            f".include {REPO / 'models' / 'inductor2.spice'}", f".include {path}",
            f"Xdut in g d 0 0 {spiral_gate(**THREE_TURNS).name}", *bench[1:]]
    found = spice.run("\n".join(deck) + "\n", folder, ["id_ma", "zin_re_ohm", "zin_im_ohm"])
    return complex(found["zin_re_ohm"], found["zin_im_ohm"])


def test_the_input_impedance_is_that_of_the_fingers_with_their_switches(routed, tmp_path):
    """Missing switches move the reactance at IN by about 23 ohm and its resistance by 1.6 ohm, so each part
    must agree within 0.5 ohm with the same netlist given pre_layout=0 rfmode=1 on every finger."""
    _, path, _ = routed(THREE_TURNS)
    switched = tmp_path / "switched.spice"
    switched.write_text(with_switches(path.read_text()))
    routed_z = input_impedance(path, tmp_path / "routed")
    switched_z = input_impedance(switched, tmp_path / "switched")
    assert abs(routed_z.real - switched_z.real) < 0.5 and abs(routed_z.imag - switched_z.imag) < 0.5, (
        f"{routed_z:.2f} ohm on the route's netlist against {switched_z:.2f} ohm with the switches written in")


def edited(path, target, net, scale=1.0, added_ff=0.0):
    """A copy of a route netlist with every capacitor on net scaled (0 drops them), and with added_ff more from net
    to VSS."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and any(extracted.on_net(node, net) for node in words[1:3]):
            if scale == 0:
                continue
            line = " ".join([*words[:3], f"{extracted.value_of(words[3]) * scale:.6g}"])
        lines.append(line)
        if added_ff and words and words[0].lower() == ".ends":
            lines.insert(-1, f"Cadded {net} VSS {added_ff}f")
    Path(target).write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("net, scale, added_ff, fails", [
    ("IN", 2.0, 0.0, True),
    ("IN", 0.0, 0.0, True),
    ("IN", 1.0, FLOOR_FF * 1.05, True),
    ("IN", 1.0, FLOOR_FF * 0.95, False),
    ("G", 1.051, 0.0, True),
    ("G", 1.049, 0.0, False),
    ("G", 0.949, 0.0, True),
], ids=["IN doubled", "IN dropped", "IN just past the floor", "IN just inside the floor", "G 5.1% high",
        "G 4.9% high", "G 5.1% low"])
def test_a_net_that_gains_or_loses_capacitance_fails(routed, tmp_path, net, scale, added_ff, fails):
    cell, path, folder = routed(THREE_TURNS)
    copy = edited(path, tmp_path / "copy.spice", net, scale, added_ff)
    if fails:
        with pytest.raises(AssertionError, match=f"^{net}: "):
            check_wiring_kept(copy, folder / "magic.spice", cell)
    else:
        check_wiring_kept(copy, folder / "magic.spice", cell)


# ---- the deliberate test bugs, each on a copy of the package

def patched_copy(folder, patch=None):
    """A copy of the package and the Makefile in folder, with the deliberate test bug applied; returns the
    environment that runs the copy."""
    shutil.copytree(REPO / "guardtile", folder / "guardtile", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(REPO / "Makefile", folder / "Makefile")
    if patch:
        assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")
        result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")


def route_on_copy(tmp_path, patch, arguments):
    copy = tmp_path / "copy"
    environment = patched_copy(copy, patch)
    cell = spiral_gate(**arguments)
    write_cell(cell, copy)
    result = subprocess.run([sys.executable, "-m", "guardtile.pex", cell.name], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return cell, copy / "build" / "pex" / f"{cell.name}.spice"


def test_a_route_that_drops_the_spiral_fails(tmp_path):
    _, path = route_on_copy(tmp_path, "pex_drops_spiral.patch", THREE_TURNS)
    with pytest.raises(AssertionError, match="holds 0 calls of inductor2"):
        check_spiral_call(path, THREE_TURNS)


def test_a_route_that_drops_the_capacitance_fails(tmp_path):
    cell, path = route_on_copy(tmp_path, "pex_drops_capacitance.patch", THREE_TURNS)
    with pytest.raises(AssertionError, match="fF in the route's netlist"):
        check_wiring_kept(path, path.parent / cell.name / "magic.spice", cell)


def test_a_route_that_drops_the_switches_fails(tmp_path, signoffs_fingers):
    _, path = route_on_copy(tmp_path, "pex_drops_switches.patch", THREE_TURNS)
    with pytest.raises(AssertionError, match=r"writes the first finger as \[\('4u', '0.13u', \{\}\)\]"):
        check_switches(path, signoffs_fingers)


# each deliberate test bug in the drawing, with what the route must say of the three-turn test cell
DRAWING_BUGS = {
    "spiral_landing_one_cut.patch": r"the left landing of the crossover between turns 1 and 2 \(top, at .* um\) "
                                    r"holds 1 TopVia2 cut, where the model assumes 9 for w = 6 um",
    "spiral_winding_thinned.patch": "the winding is 5 um wide and its leads 6 um",
}


def build_copy(folder, patch=None):
    """Runs make build in a patched copy; returns its status and output."""
    environment = patched_copy(folder, patch)
    result = subprocess.run(["make", "--no-print-directory", "build", f"PYTHON={sys.executable}"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def spiral_path_of(folder, cell):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "guardtile.rules.spiral_path", f"build/gds/{cell}.gds", cell],
                          cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("patch", sorted(DRAWING_BUGS))
def test_the_build_refuses_a_spiral_drawn_otherwise_than_the_model(patch, tmp_path):
    cell = spiral_gate(**THREE_TURNS).name
    status, output = build_copy(tmp_path, patch)
    assert status != 0, output[-3000:]
    assert re.search(rf"pex FAIL {cell}: spiral_3t_w6_s2_d60: {DRAWING_BUGS[patch]}", output), output[-3000:]
    assert not (tmp_path / "build" / "pex" / f"{cell}.spice").exists()

    # the path is still closed, so only the route sees the change
    traced = spiral_path_of(tmp_path, cell)
    assert traced.returncode == 0, traced.stdout + traced.stderr


def test_the_build_of_an_unpatched_copy_passes(tmp_path):
    status, output = build_copy(tmp_path)
    assert status == 0, output[-3000:]
    for arguments in TEST_CELLS:
        check_spiral_call(tmp_path / "build" / "pex" / f"{spiral_gate(**arguments).name}.spice", arguments)


@pytest.mark.parametrize("name, message", [
    ("route_without_lead.spice", "assert"),
    ("route_other_lead.spice", "assert"),
    ("route_two_spirals.spice", "holds 2 calls of inductor2"),
])
def test_a_netlist_without_the_drawn_spiral_fails(name, message):
    with pytest.raises(AssertionError, match=message):
        check_spiral_call(CASES / name, THREE_TURNS)


# ---- refusals

@pytest.fixture(scope="module")
def gds_cases(tmp_path_factory):
    """Layouts the route must refuse, each written to its own GDS."""
    folder = tmp_path_factory.mktemp("refused")
    cases = {}

    bare = spiral(**THREE_TURNS)
    bare.write_gds(folder / "bare.gds")
    cases["bare"] = (folder / "bare.gds", bare.name)

    device = rfnmos(nf=2, wf=2.0)
    device.write_gds(folder / "device.gds")
    cases["device"] = (folder / "device.gds", device.name)

    inside = spiral_gate(**THREE_TURNS)
    inside.box("Metal3", -5000, -5000, 5000, 5000)
    inside.write_gds(folder / "inside.gds")
    cases["inside"] = (folder / "inside.gds", inside.name)

    nested = spiral_gate(**THREE_TURNS)
    outer = nested.__class__.new("nested", ("IN", "G", "D", "S", "VSS"))
    outer.place(nested, 0, 0)
    outer.write_gds(folder / "nested.gds")
    cases["nested"] = (folder / "nested.gds", "nested")
    return cases


@pytest.mark.parametrize("case, message", [
    ("bare", "is a spiral itself"),
    ("device", "holds no spiral"),
    ("inside", "Metal3 of the top cell lies inside the IND marker of spiral_3t_w6_s2_d60"),
    ("nested", "holds a spiral below it"),
])
def test_layouts_the_route_cannot_serve_are_refused(tmp_path, gds_cases, case, message):
    source, top = gds_cases[case]
    with pytest.raises(pex.RouteError, match=message):
        pex.device_view(source, top, tmp_path / "view.gds")
    assert not (tmp_path / "view.gds").exists()


def test_a_missing_cell_or_file_is_refused(tmp_path, gds_cases):
    source, _ = gds_cases["device"]
    with pytest.raises(pex.RouteError, match="holds no cell nothere"):
        pex.device_view(source, "nothere", tmp_path / "view.gds")
    with pytest.raises(pex.RouteError, match="no .*nothere.gds"):
        pex.extract("nothere", tmp_path, tmp_path, tmp_path / "out")


def replace(top, layer, region):
    shapes = top.shapes(top.layout().find_layer(*tech.LAYERS[layer]))
    shapes.clear()
    shapes.insert(region)


def redraw(cell, change):
    """The three-turn spiral with one change to its drawing. The outer ring's right side spans x from 46 to 52 um
    on the centre line, and the leads run down from y = -52 um at x from -7 to -1 and 1 to 7 um."""
    top = cell.top
    outline = Outline.from_um(**THREE_TURNS, lead=20.0)
    inner_x, outer_y = outline.tracks[0].a, outline.outer_half
    marker = pex.layer_region(top, "IND")
    top2, top1 = pex.layer_region(top, "TopMetal2"), pex.layer_region(top, "TopMetal1")
    leads = top2 - marker
    left = [piece for piece in leads.each() if piece.bbox().left < 0][0].bbox()
    right = [piece for piece in leads.each() if piece.bbox().left > 0][0].bbox()
    if change == "one_lead":
        replace(top, "TopMetal2", top2 - kdb.Region(left))
    elif change == "two_markers":
        top.shapes(cell.layer("IND")).insert(kdb.Box(200000, 200000, 210000, 210000))
    elif change == "no_winding":
        replace(top, "TopMetal2", leads)
    elif change == "lead_short":
        end = kdb.Box(right.left, right.bottom, right.right, right.bottom + 1000)
        replace(top, "TopMetal2", top2 - kdb.Region(end))
    elif change == "centre_piece":
        replace(top, "TopMetal2", top2 + kdb.Region(kdb.Box(-500, -500, 500, 500)))
    elif change == "ring_5nm_thin":
        replace(top, "TopMetal2", top2 - kdb.Region(kdb.Box(inner_x, -1000, inner_x + 5, 1000)))
    elif change == "ring_5nm_out":
        piece = kdb.Region(kdb.Box(inner_x, -1000, inner_x + 6000, 1000))
        replace(top, "TopMetal2", top2 - piece + piece.moved(5, 0))
    elif change == "leads_10nm_thin":
        replace(top, "TopMetal2", top2 - kdb.Region(kdb.Box(left.right - 10, left.bottom, left.right, left.top))
                - kdb.Region(kdb.Box(right.left, right.bottom, right.left + 10, right.top)))
    elif change == "leads_5nm_apart":
        replace(top, "TopMetal2", top2 - leads + kdb.Region(left).moved(-5, 0) + kdb.Region(right).moved(5, 0))
    elif change == "top2_notch":
        replace(top, "TopMetal2", top2 - kdb.Region(kdb.Box(-16000, outer_y - 5, -15000, outer_y)))
    elif change == "top1_5nm_thin":
        replace(top, "TopMetal1", top1.sized(-5))
    elif change == "landing_8_cuts":
        cuts = top.shapes(cell.layer("TopVia2"))
        cuts.erase(min(cuts.each(), key=lambda cut: (cut.bbox().left, cut.bbox().bottom)))
    elif change == "landing_uncovered":
        end = min(top1.each(), key=lambda piece: piece.bbox().left).bbox()
        replace(top, "TopMetal1", top1 - kdb.Region(kdb.Box(end.left, end.bottom, end.left + 5, end.top)))
    elif change == "stray_cut":
        top.shapes(cell.layer("TopVia2")).insert(kdb.Box(inner_x + 2000, 0, inner_x + 2900, 900))
    return cell


@pytest.mark.parametrize("change, message", [
    ("one_lead", "two leads outside its marker, not 1"),
    ("two_markers", "one IND marker, not 2"),
    ("no_winding", "no TopMetal2 inside the IND marker"),
    ("lead_short", "the leads differ"),
    ("centre_piece", "centre line crosses 7 pieces of TopMetal2, not the 8 of 4 turns"),
    ("ring_5nm_thin", "the turns are not all one width, the centre line crosses rings of 5.995 and 6 um"),
    ("ring_5nm_out", "the spaces between turns differ, 2 and 2.005 um on the centre line"),
    ("leads_10nm_thin", "the winding is 6 um wide and its leads 5.99 um"),
    ("leads_5nm_apart", "the leads are 2.01 um apart and the turns 2 um"),
    ("top2_notch", r"TopMetal2 inside the marker is narrower than the winding's 6 um at \(-1\d\.\d+, 5\d\.\d+\) um"),
    ("top1_5nm_thin", "TopMetal1 inside the marker is narrower than the winding's 6 um"),
    ("landing_8_cuts", r"spiral_3t_w6_s2_d60: the left landing of the crossover between turns \d and \d "
                       r"\((top|bottom), at .* um\) holds 8 TopVia2 cuts, where the model assumes 9 for w = 6 um"),
    ("landing_uncovered", "TopMetal1 does not cover the left landing of the crossover between turns"),
    ("stray_cut", r"1 TopVia2 cut inside the marker on no landing, within \(48 to 48.9, 0 to 0.9\) um"),
])
def test_a_spiral_that_the_model_does_not_describe_is_refused(change, message):
    cell = redraw(spiral(**THREE_TURNS), change)
    with pytest.raises(pex.RouteError, match=message):
        pex.measure(cell.top)


def test_the_landings_hold_the_cuts_of_the_model():
    """Each landing of the cell-set spirals holds the cuts that PiModel counts in its via resistance."""
    for arguments in TEST_CELLS:
        cell = spiral(**{key: arguments[key] for key in ("w", "s", "d", "turns")})
        device = pex.measure(cell.top)
        model = PiModel.of(arguments["w"], arguments["s"], arguments["d"], arguments["turns"], 20.0)
        cuts = pex.layer_region(cell.top, "TopVia2").count()
        assert cuts == 2 * (device.turns - 1) * model.vias


@pytest.mark.parametrize("name, message", [
    ("magic_no_spiral.spice", "Magic wrote no call of the spiral coil"),
    ("magic_garbled.spice", "cannot read 'Q1"),
    ("magic_other_ports.spice", r"ports \['VSS', 'IN', 'G', 'DRAIN'\] are not the schematic's"),
    ("magic_two_nodes.spice", "spiral call .* has 2 nodes, not 3"),
    ("magic_short_line.spice", "cannot read 'C2 IN VSS'"),
    ("missing.spice", "No such file"),
])
def test_a_garbled_or_incomplete_magic_netlist_fails(name, message):
    coil = pex.SpiralDevice("coil", 6000, 2000, 60000, 3, 20000)
    with pytest.raises((pex.RouteError, FileNotFoundError), match=message):
        pex.rewrite(CASES / name, "top", ["IN", "G", "D", "VSS"], [coil], {"coil": ["SUB", "LA", "LB"]},
                    pex.read_schematic(CASES / "schematic.spice", "top")[1])


def test_a_magic_netlist_is_rewritten_with_the_model_and_the_schematic_ports():
    coil = pex.SpiralDevice("coil", 6000, 2000, 60000, 3, 20000)
    lines = pex.rewrite(CASES / "magic.spice", "top", ["IN", "G", "D", "VSS"], [coil],
                        {"coil": pex.port_order(CASES / "coil.ext")},
                        pex.read_schematic(CASES / "schematic.spice", "top")[1])
    assert lines[0] == ".subckt top IN G D VSS"
    assert lines[1] == "Xcoil_0 IN G VSS inductor2 w=6u s=2u d=60u nr_r=3 lead=20u"
    assert lines[2] == ("X0 D G.t1 VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u "
                        "pre_layout=0 rfmode=1")
    assert "C1 G.n0 VSS 0.5f" in lines
    assert lines[-1] == ".ends"


def test_the_schematic_fingers_are_read_at_every_depth():
    finger = lambda gate, channel, rfmode: (pex.Finger("sg13_lv_nmos", 2000, 130, gate, channel, "VSS"), rfmode)
    ports, fingers = pex.read_schematic(CASES / "schematic_nested.spice", "top")
    assert ports == ["OUT", "IN", "BIAS", "VSS"]
    assert fingers == [
        finger("IN", ("", "VSS"), "1"), finger("BIAS", ("", "OUT"), "1"), finger("BIAS", ("BIAS", "VSS"), None)]


def test_each_finger_takes_the_switches_of_its_own_device():
    """The cascode's fingers and a mirror finger of the same size, told apart by the ports that they touch."""
    lines = pex.rewrite(CASES / "magic_nested.spice", "top", ["OUT", "IN", "BIAS", "VSS"], [], {},
                        pex.read_schematic(CASES / "schematic_nested.spice", "top")[1])
    switches = {line.split()[0]: line.split("l=0.13u ")[1] for line in lines if "sg13_lv_nmos" in line}
    assert switches == {"X0": "pre_layout=0 rfmode=1", "X1": "pre_layout=0 rfmode=1", "X2": "pre_layout=0"}


FINGER = "X0 D G.t1 VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u"
SCHEMATIC_FINGER = "XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1"


@pytest.mark.parametrize("edits, message", [
    pytest.param([("magic", FINGER, FINGER + "\n" + FINGER.replace("X0", "X1"))],
                 r"holds 2 sg13_lv_nmos w=4u l=0.13u with gate on G, .* where the schematic holds 1", id="extra"),
    pytest.param([("magic", FINGER, "")], r"holds 0 sg13_lv_nmos .* where the schematic holds 1", id="lost"),
    pytest.param([("magic", "w=4u", "w=4.005u")], r"holds 1 sg13_lv_nmos w=4.005u .* where the schematic holds 0",
                 id="wider"),
    pytest.param([("magic", "G.t1", "a_0_0#")], "holds 0 sg13_lv_nmos w=4u l=0.13u with gate on G, .* holds 1; "
                 "the extraction holds 1 sg13_lv_nmos w=4u l=0.13u with gate on an inner net", id="inner-gate"),
    pytest.param([("magic", "D G.t1 VSS VSS", "D G.t1 D VSS")], r"channel on D and D .* the schematic holds 0",
                 id="other-channel"),
    pytest.param([("magic", "l=0.13u", "l=0.13u rfmode=0")], "cannot read 'X0", id="magic-switch"),
    pytest.param([("magic", "X0 D G.t1 VSS VSS", "X0 D G.t1 VSS")], "cannot read 'X0", id="magic-three-nodes"),
    pytest.param([("magic", "w=4u", "w=4uu")], "'4uu' is not a value", id="magic-garbled-w"),
    pytest.param([("schematic", "w=4u", "w=four")], "'four' is not a value", id="schematic-garbled-w"),
    pytest.param([("schematic", "ng=1", "ng=2")], "XM1 has ng=2", id="ng"),
    pytest.param([("schematic", "ng=1", "ng=1 m=2")], "cannot match 'XM1", id="m"),
    pytest.param([("schematic", "XM1 D G S B", "XM1 D G S")], "cannot match 'XM1", id="three-nodes"),
    pytest.param([("schematic", SCHEMATIC_FINGER, SCHEMATIC_FINGER + "\n" + SCHEMATIC_FINGER.replace(" rfmode=1", "").replace("M1", "M2")),
                  ("magic", FINGER, FINGER + "\n" + FINGER.replace("X0", "X1"))],
                 "gives sg13_lv_nmos w=4u l=0.13u .* more than one rfmode", id="alike"),
    pytest.param([("schematic", "Xdev D G VSS VSS finger", "Xdev D G VSS finger")], "gives finger 3 nodes, not 4",
                 id="instance-nodes"),
    pytest.param([("schematic", "XM1 D G S B", "Xloop D G S B finger\nXM1 D G S B")], "finger is used inside itself",
                 id="self-use"),
    pytest.param([("schematic", ".subckt top", ".subckt other"), ("schematic", ".ends top", ".ends other")],
                 "holds no subcircuit top", id="no-top"),
    pytest.param([("schematic", ".ends coil", ".ends coil\n.subckt coil LA LB SUB\n.ends coil")],
                 "holds the subcircuit coil twice", id="twice"),
    pytest.param([("schematic", ".ends top", "")], "the subcircuit top has no .ends", id="unended"),
    pytest.param([("schematic", "Xind IN G VSS coil", "Xind")], "cannot read 'Xind'", id="bare-instance"),
])
def test_fingers_that_cannot_be_matched_to_the_schematic_fail(tmp_path, edits, message):
    texts = {name: (CASES / f"{name}.spice").read_text() for name in ("magic", "schematic")}
    for name, old, new in edits:
        assert old in texts[name]
        texts[name] = texts[name].replace(old, new, 1)
    for name, text in texts.items():
        (tmp_path / f"{name}.spice").write_text(text)
    coil = pex.SpiralDevice("coil", 6000, 2000, 60000, 3, 20000)
    with pytest.raises(pex.RouteError, match=message):
        pex.rewrite(tmp_path / "magic.spice", "top", ["IN", "G", "D", "VSS"], [coil], {"coil": ["SUB", "LA", "LB"]},
                    pex.read_schematic(tmp_path / "schematic.spice", "top")[1])


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(pex.RouteError, match="no .*nothere.spice"):
        pex.read_schematic(tmp_path / "nothere.spice", "top")


@pytest.mark.parametrize("name, order", [
    ("coil.ext", ["SUB", "LA", "LB"]),
    ("coil_reordered.ext", ["LB", "LA", "SUB"]),
])
def test_the_spiral_ports_are_read_in_index_order(name, order):
    assert pex.port_order(CASES / name) == order


@pytest.mark.parametrize("name, message", [
    ("coil_other_ports.ext", r"the spiral's ports are \['BULK', 'LA', 'LB'\]"),
    ("nothere.ext", "Magic wrote no nothere.ext"),
])
def test_spiral_ports_that_cannot_be_read_fail(name, message):
    with pytest.raises(pex.RouteError, match=message):
        pex.port_order(CASES / name)


def test_magic_that_stops_or_is_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(pex.RouteError, match="did not finish its script"):
        pex.run_magic(tmp_path, pex.magic_script("nothere.gds", "top", [], "out.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pex.RouteError, match="Magic's set-up for the kit is missing"):
        pex.run_magic(tmp_path, "quit -noprompt\n")


# ---- the spec rows' figures against a second computation

def test_the_spiral_bench_agrees_with_the_model(routed, tmp_path):
    """L and Q from the bench on the route's netlist at TT and 27 C against -1/Y12 of PiModel, which shares
    no code with ngspice; the extracted wiring may add 1%."""
    cell, path, _ = routed(THREE_TURNS)
    bench = (REPO / "benches" / "spiral.sp").read_text().splitlines()
    deck = [bench[0], *spice.corner_lines("tt", 27.0), f".include {REPO / 'models' / 'inductor2.spice'}",
            f".include {path}", *bench[1:]]
    found = spice.run("\n".join(deck) + "\n", tmp_path / "run", ["l_nh", "q_24ghz"])
    model = PiModel.of(6.0, 2.0, 60.0, 3, 20.0)
    series = -1 / model.admittance(24e9, 27.0)[0][1]
    assert spice.agree(found["l_nh"], series.imag / (2 * math.pi * 24e9) * 1e9, 0.01)
    assert spice.agree(found["q_24ghz"], series.imag / series.real, 0.02)
