"""Hand calculations of the figures that the rows cmim_c and rppd_r report.

Each bench deck runs here at TT and 27 C with typical passives, on the netlist
that `signoff extract` writes and on the schematic, and its figure is compared
with a value worked out from the kit's documented densities and sheet
resistances and the drawn geometry.
"""

from pathlib import Path

import pytest

from guardtile import spice
from guardtile.primitives.cmim_array import cmim_array
from guardtile.primitives.rppd_string import rppd_string

REPO = Path(__file__).resolve().parents[1]
ARRAY = dict(rows=4, cols=4, w=10.0, l=10.0)
STRING = dict(segments=6, w=0.5, l=10.0)

# cap_cmim at cap_typ in the kit's model cards: 1.5 fF/um2 over the plate, 40 aF/um along its edge
MIM_AREA_FF_UM2 = 1.5
MIM_EDGE_FF_UM = 0.040

# oxide between Metal5 and TopMetal1 in the kit's interconnect description
EPSILON_FF_UM = 8.854e-3 * 4.1
OX5_UM = 1.34
TM1_THICK_UM = 2.0

# rppd at res_typ: 260 ohm/sq; the subcircuit widens w by 6 nm and the r3_cmc card by 6 nm more,
# and each end adds 35e-6 ohm m over the width
RPPD_SHEET_OHM = 260.0
RPPD_WIDENING_UM = 0.012
RPPD_END_OHM_UM = 35.0

# Cont on GatPoly and the Metal1 sheet in the kit's interconnect description
CONT_OHM = 15.0
M1_SHEET_OHM = 0.110


def cmim_hand_ff(rows, cols, w, l):
    """(the units' capacitance, a bound on the plate wiring) in fF."""
    units = rows * cols * (MIM_AREA_FF_UM2 * w * l + MIM_EDGE_FF_UM * 2 * (w + l))

    # TopMetal1 sheet over Metal5 outside the plates, by Sakurai and Tamaru's line-over-plane formula
    space, overhang = 0.6, 0.06
    sheet_x = cols * w + (cols - 1) * space + 2 * overhang
    sheet_y = rows * l + (rows - 1) * space + 2 * overhang
    outside = sheet_x * sheet_y - rows * cols * w * l
    edge = 2 * (sheet_x + sheet_y)
    wiring = EPSILON_FF_UM * (1.15 * outside / OX5_UM + 1.40 * (TM1_THICK_UM / OX5_UM) ** 0.222 * edge)
    return units, wiring


def rppd_hand_ohm(segments, w, l):
    body = RPPD_SHEET_OHM * l / (w + RPPD_WIDENING_UM) + 2 * RPPD_END_OHM_UM / w
    contacts = int((w - 2 * 0.07 + 0.18) / (0.16 + 0.18))
    strap = M1_SHEET_OHM * (2 * w + 0.18) / (0.16 + 2 * 0.05)
    return segments * body + 2 * segments * CONT_OHM / contacts + (segments - 1) * strap


@pytest.fixture(scope="module")
def schematic(write_schematics):
    return write_schematics(cmim_array(**ARRAY), rppd_string(**STRING))


@pytest.fixture(scope="module")
def extracted(extract):
    return extract(*["cmim_4x4_10x10", "rppd_6x0p5x10"])


def bench(name, cell_file, folder, names):
    title, body = (REPO / "benches" / f"{name}.sp").read_text().split("\n", 1)
    header = [title, *spice.corner_lines("tt", 27), *spice.passive_lines("typ", "typ"),
              ".param vdd=1.2", f".include {cell_file}"]
    return spice.run("\n".join(header) + "\n" + body, folder, names)


def test_hand_values_of_the_row_cells():
    units, wiring = cmim_hand_ff(**ARRAY)
    assert units == pytest.approx(16 * 151.6)
    assert 0 < wiring < 0.01 * units
    assert rppd_hand_ohm(**STRING) == pytest.approx(6 * (260 * 10 / 0.512 + 140) + 12 * 15 + 5 * 0.5, rel=1e-3)


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_capacitance_of_the_array_against_the_model_card(view, request, tmp_path):
    cell = request.getfixturevalue(view)["cmim_4x4_10x10"]
    figure_ff = 1e3 * bench("cmim", cell, tmp_path, ["c_pf"])["c_pf"]
    units, wiring = cmim_hand_ff(**ARRAY)
    assert 0.995 * units <= figure_ff <= 1.005 * (units + wiring), (figure_ff, units, wiring)


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_resistance_of_the_string_against_the_sheet_resistance(view, request, tmp_path):
    cell = request.getfixturevalue(view)["rppd_6x0p5x10"]
    figure_ohm = 1e3 * bench("rppd", cell, tmp_path, ["r_kohm"])["r_kohm"]
    hand = rppd_hand_ohm(**STRING)
    assert spice.agree(figure_ohm, hand, 0.03), (figure_ohm, hand)


def test_bench_fails_on_an_open_string(tmp_path):
    cell_file = tmp_path / "open.spice"
    cell_file.write_text(".subckt rppd_6x0p5x10 A B\nXR1 A N1 0 rppd w=0.5u l=10u b=0\n.ends rppd_6x0p5x10\n")
    with pytest.raises(spice.SpiceError):
        bench("rppd", cell_file, tmp_path / "bench", ["r_kohm"])


def test_unknown_passive_corner_is_refused():
    with pytest.raises(spice.SpiceError, match="unknown cap corner 'worst'"):
        spice.passive_lines("typ", "worst")
    with pytest.raises(spice.SpiceError, match="unknown res corner 'nominal'"):
        spice.passive_lines("nominal", "typ")
