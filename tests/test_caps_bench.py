"""The terminal capacitance benches, run in plain ngspice on the stand-ins of tests/cases/caps."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from guardtile import spice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "caps"
NAMES = ["cgs_ff", "cgd_ff", "cds_ff", "cdb_ff", "csb_ff"]

# bench: (cell, bias current in mA, gate voltage of the stand-in at that current, the capacitors in fF)
BENCHES = {
    "caps_rfnmos": ("rfnmos_16x2", 4.8, 0.96, "vgs_v",
                    dict(cgs_ff=20.0, cgd_ff=5.0, cds_ff=3.0, cdb_ff=7.0, csb_ff=11.0)),
    "caps_cascode": ("cascode_16x2", 3.5, 0.70, "vg1_v",
                     dict(cgs_ff=20.0, cgd_ff=0.5, cds_ff=3.0, cdb_ff=7.0, csb_ff=11.0)),
}


def run_bench(bench, stand_in, folder):
    """Runs the deck as signoff does: its title, then the corner's parameters and the cell in place of the
    deck's own, then the deck's body. Returns ngspice's exit code and its output."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, body = (REPO / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    deck = "\n".join([title, ".temp 27", ".param vdd=1.2", f".include {stand_in}", body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    return result.returncode, log


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_deck_brings_no_cell_or_model_of_its_own(bench):
    """signoff drops a deck's own cells and models, so the bench must not lean on any."""
    text = (REPO / "benches" / f"{bench}.sp").read_text()
    assert not re.search(r"^\s*\.(include|inc|lib|subckt|model)\b", text, re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_capacitances_of_the_stand_in(bench, tmp_path):
    cell, current_ma, gate_v, gate_name, known = BENCHES[bench]
    status, log = run_bench(bench, CASES / f"{cell}.spice", tmp_path)
    assert status == 0, log
    figures = spice.figures(log, [gate_name, "id_ma", *NAMES])
    assert figures[gate_name] == pytest.approx(gate_v, rel=1e-3)
    assert figures["id_ma"] == pytest.approx(current_ma, rel=1e-3)
    for name in NAMES:
        assert figures[name] == pytest.approx(known[name], rel=0.01), (name, figures[name], known[name])
    # unequal by design, so a swap of the gate's two pairs could not pass above; said here outright
    assert figures["cgs_ff"] > 2 * figures["cgd_ff"]


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_no_figure_where_the_bias_is_not_found(bench, tmp_path):
    cell = BENCHES[bench][0]
    status, log = run_bench(bench, CASES / f"{cell}_no_current.spice", tmp_path)
    printed = {match.group(1): match.group(2) for match in map(spice.FIGURE.match, log.splitlines())
               if match and match.group(1) in NAMES}
    assert status != 0 or not printed, f"a capacitance printed without its bias: {printed}"
    assert all(float(value) != 0 for value in printed.values()), f"a zero printed as a figure: {printed}"
    assert "did not reach" in log or status != 0
