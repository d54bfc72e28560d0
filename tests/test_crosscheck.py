"""Second simulations of the figures that the rows of signoff/cells.toml report.

Each bench deck runs here at TT and 27 C on the netlist that `signoff extract`
writes and on the schematic, and its figure is compared with one from a separate simulation that
shares none of the bench's arithmetic: its own bias search by interpolation,
its own analysis, and scikit-rf for the two-port algebra.
"""

from pathlib import Path

import numpy as np
import pytest
import skrf

from guardtile import extracted as netlists
from guardtile import spice
from guardtile.primitives.cascode import cascode
from guardtile.primitives.rfnmos import rfnmos

REPO = Path(__file__).resolve().parents[1]
FT_READ_HZ = 10e9
LOW_HZ = 1e9
F0_HZ = 24e9


@pytest.fixture(scope="module")
def schematic(write_schematics):
    return write_schematics(rfnmos(nf=16, wf=2.0), cascode(nf=16, wf=2.0))


@pytest.fixture(scope="module")
def extracted(extract):
    return extract(*["rfnmos_16x2", "cascode_16x2"])


@pytest.fixture(scope="module")
def feedback():
    return {"cascode_16x2": REPO / "tests" / "cases" / "mag" / "cascode_16x2_feedback.spice"}


def header(cell_file, title, corner="tt", temp=27):
    return "\n".join([title, *spice.corner_lines(corner, temp), ".param vdd=1.2", f".include {cell_file}", ""])


def bench(name, cell_file, folder, names, corner="tt", temp=27, edit=None):
    title, body = (REPO / "benches" / f"{name}.sp").read_text().split("\n", 1)
    if edit is not None:
        body = edit(body)
    return spice.run(header(cell_file, title, corner, temp) + body, folder, names)


def gate_for_current(cell_file, folder, circuit, source, target_a, corner="tt", temp=27):
    """Gate voltage for a drain current, by a DC sweep read back and interpolated in numpy."""
    deck = header(cell_file, "gate sweep", corner, temp) + circuit + f"""
.control
dc Vgate 0.4 1.2 1e-3
let drain = -{source}#branch
wrdata sweep.txt drain
echo "swept = 1"
.endc
.end
"""
    spice.run(deck, folder, ["swept"])
    gate, drain = np.loadtxt(Path(folder) / "sweep.txt", usecols=(0, 1), unpack=True)
    assert drain[0] < target_a < drain[-1], "the sweep does not span the bias current"
    assert np.all(np.diff(drain) > 0), "the drain current does not rise with the gate"
    return float(np.interp(target_a, drain, gate))


def y_parameters(cell_file, folder, circuit, frequencies, corner="tt", temp=27):
    """Y-parameters from two AC runs, each driving one port with the other shorted."""
    start, stop, points = frequencies
    deck = header(cell_file, "two-port by AC runs", corner, temp) + circuit + f"""
Vport1 p1 0 dc 0 ac 1
Cport1 p1 g 1
Vport2 p2 0 dc 0 ac 0
Cport2 p2 d 1
.control
ac lin {points} {start} {stop}
let i11 = -vport1#branch
let i21 = -vport2#branch
wrdata drive1.txt i11 i21
alter Vport1 ac = 0
alter Vport2 ac = 1
ac lin {points} {start} {stop}
let i12 = -vport1#branch
let i22 = -vport2#branch
wrdata drive2.txt i12 i22
echo "done = 1"
.endc
.end
"""
    spice.run(deck, folder, ["done"])
    first = np.loadtxt(Path(folder) / "drive1.txt", ndmin=2)
    second = np.loadtxt(Path(folder) / "drive2.txt", ndmin=2)
    frequency = first[:, 0]
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = first[:, 1] + 1j * first[:, 2]
    y[:, 1, 0] = first[:, 4] + 1j * first[:, 5]
    y[:, 0, 1] = second[:, 1] + 1j * second[:, 2]
    y[:, 1, 1] = second[:, 4] + 1j * second[:, 5]
    return frequency, y


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_ft_of_the_rfnmos(view, request, tmp_path):
    cell = request.getfixturevalue(view)["rfnmos_16x2"]
    figures = bench("ft", cell, tmp_path / "bench", ["ft_ghz", "id_ma", "vgs_v"])

    bias = "Xdut d g 0 0 rfnmos_16x2\nVdrain d 0 dc 0.6\nVgate bias 0 dc 0.8\nLgate bias g 1e6\n"
    gate = gate_for_current(cell, tmp_path / "sweep", bias, "vdrain", 4.8e-3)
    assert figures["vgs_v"] == pytest.approx(gate, abs=2e-3)
    assert figures["id_ma"] == pytest.approx(4.8, rel=1e-3)

    circuit = bias.replace("dc 0.8", f"dc {gate:.6f}").replace("Vdrain d 0 dc 0.6", "Vdrain drain 0 dc 0.6\nLdrain drain d 1e6")
    frequency, y = y_parameters(cell, tmp_path / "yparams", circuit, (LOW_HZ, FT_READ_HZ, 10))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=skrf.network.y2s(y, z0=50), z0=50)
    read = int(np.argmin(abs(frequency - FT_READ_HZ)))
    ft_from_h21 = FT_READ_HZ * abs(network.h[read, 1, 0]) / 1e9
    low = int(np.argmin(abs(frequency - LOW_HZ)))
    ft_from_y = y[low, 1, 0].real / y[low, 0, 0].imag * LOW_HZ / 1e9

    assert spice.agree(figures["ft_ghz"], ft_from_h21, 0.15), (figures["ft_ghz"], ft_from_h21)
    assert spice.agree(figures["ft_ghz"], ft_from_y, 0.15), (figures["ft_ghz"], ft_from_y)


CASCODE = ("Xdut d g g2 0 0 cascode_16x2\nVsupply supply 0 dc 1.2\nLsupply supply d 1e6\n"
           "Vg2 g2 0 dc 1.2\nVgate bias 0 dc 0.8\nLgate bias g 1e6\n")


def cascode_y(cell, folder, corner="tt", temp=27):
    """The cascode's Y-parameters at 24 GHz and 3.5 mA by the AC route, biased by its own sweep."""
    gate = gate_for_current(cell, folder / "sweep", CASCODE, "vsupply", 3.5e-3, corner, temp)
    return y_parameters(cell, folder / "yparams", CASCODE.replace("dc 0.8", f"dc {gate:.6f}"), (F0_HZ, F0_HZ, 1),
                        corner, temp)


# Both views of the core have k above 1 at every point, so a stand-in with strong feedback exercises the
# bench's other branch, the maximum stable gain.
@pytest.mark.parametrize("view, temp, stable", [("extracted", -40, True), ("schematic", 27, True),
                                                ("feedback", 27, False)])
def test_gain_of_the_cascode(view, temp, stable, request, tmp_path):
    cell = request.getfixturevalue(view)["cascode_16x2"]
    figures = bench("mag", cell, tmp_path / "bench", ["mag_db", "k_factor", "id_ma"], temp=temp)

    frequency, y = cascode_y(cell, tmp_path, temp=temp)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=skrf.network.y2s(y, z0=50), z0=50)
    k_factor = float(network.stability[0])
    assert (k_factor >= 1) == stable
    gain = network.max_gain[0] if k_factor >= 1 else network.max_stable_gain[0]
    gain_db = float(10 * np.log10(gain))

    assert figures["k_factor"] == pytest.approx(k_factor, rel=0.05)
    assert abs(figures["mag_db"] - gain_db) < 0.5, (figures["mag_db"], gain_db)


def without_drain_to_gate_capacitors(cell_file, folder):
    """The netlist with every capacitor between D and G1 left out, written to folder."""
    kept = []
    for line in netlists.logical_lines(Path(cell_file).read_text()):
        words = line.split()
        if not (words[0][0].upper() == "C" and len(words) == 4 and netlists.joins(words[1:3], "D", "G1")):
            kept.append(line)
    path = Path(folder) / "without_drain_to_gate.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def feedback_ff(y, row, column):
    return -1e15 * y[row, column].imag / (2 * np.pi * F0_HZ)


# The bench reads -Im(Y12) from an S-parameter run. The second figure is the
# sum of the capacitors that the extraction puts between D and G1 and the
# -Im(Y12) of the same netlist without them, from two AC runs with the ports
# shorted. A capacitor straight across the ports adds exactly its own value
# to -Im(Y12) / omega, so the two agree closely; -Im(Y21), the swapped port,
# lies well outside the tolerance.
@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_feedback_capacitance_of_the_cascode(view, request, tmp_path):
    cell = request.getfixturevalue(view)["cascode_16x2"]
    figures = bench("mag", cell, tmp_path / "bench", ["cfb_ff"])

    wiring_ff, bare = 0.0, cell
    if view == "extracted":
        _, elements = netlists.read(cell, "cascode_16x2")
        wiring_ff = 1e15 * netlists.between(elements, "D", "G1")
        bare = without_drain_to_gate_capacitors(cell, tmp_path)
    _, y = cascode_y(bare, tmp_path)
    second_ff = wiring_ff + feedback_ff(y[0], 0, 1)
    swapped_ff = wiring_ff + feedback_ff(y[0], 1, 0)

    assert spice.agree(figures["cfb_ff"], second_ff, 0.05), (figures["cfb_ff"], wiring_ff, second_ff)
    assert not spice.agree(figures["cfb_ff"], swapped_ff, 0.05), (figures["cfb_ff"], swapped_ff)


def test_drain_wiring_stays_off_the_input_gate(extracted):
    """Design review S1: the extracted capacitors between D and G1 of cascode_16x2 hold at most 0.3 fF."""
    _, elements = netlists.read(extracted["cascode_16x2"], "cascode_16x2")
    assert 1e15 * netlists.between(elements, "D", "G1") <= 0.3


# Listed miss: the repair asked for the whole feedback capacitance of the
# core, devices included, at 0.3 fF. The extracted core gives about 0.8 fF at
# TT and 27 C, of which 0.28 fF is wiring and the rest is Cgd of the input
# fingers across the cascode, which no wiring change removes.
@pytest.mark.xfail(strict=True, reason="listed miss guardtile:miss:whole_feedback_capacitance: the devices "
                                        "alone feed back about 0.5 fF, above the 0.3 fF asked")
def test_whole_feedback_capacitance_within_0p3_ff(extracted, tmp_path):
    figures = bench("mag", extracted["cascode_16x2"], tmp_path / "bench", ["cfb_ff"])
    assert figures["cfb_ff"] <= 0.3


@pytest.mark.parametrize("edit, message", [
    (lambda body: body.replace("print cfb_ff", ""), "printed no cfb_ff"),
    (lambda body: body.replace("print cfb_ff", 'echo "cfb_ff = unknown"'), "does not parse"),
])
def test_bench_without_a_feedback_figure_fails(edit, message, schematic, tmp_path):
    with pytest.raises(spice.SpiceError, match=message):
        bench("mag", schematic["cascode_16x2"], tmp_path / "bench", ["cfb_ff"], edit=edit)


# A one-finger device cannot carry the bench's current inside its gate sweep,
# so each bench must fail rather than report a figure.
@pytest.mark.parametrize("name, small, figures", [
    ("ft", rfnmos(nf=1, wf=1.0), ["ft_ghz", "id_ma", "vgs_v"]),
    ("mag", cascode(nf=1, wf=1.0), ["mag_db", "k_factor", "id_ma"]),
])
def test_bench_fails_where_the_bias_is_out_of_reach(name, small, figures, tmp_path):
    impostor = "rfnmos_16x2" if name == "ft" else "cascode_16x2"
    cell_file = tmp_path / "small.spice"
    cell_file.write_text(small.subckt.text().replace(small.name, impostor))
    with pytest.raises(spice.SpiceError, match="reported an error"):
        bench(name, cell_file, tmp_path / "bench", figures)
