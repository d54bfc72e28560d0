"""The bench current check guardtile.loads, on the cases of tests/cases/loads and on the real configuration."""

from pathlib import Path

import pytest

from guardtile import cellset, loads

REPO = Path(__file__).resolve().parents[1]
CASES = "tests/cases/loads"


def run(tmp_path, monkeypatch, capsys, benches, netlists=None):
    """Writes a configuration of the benches, (name, deck) or (name, {keys}), over the case netlists, runs the
    check from the repository's root and returns its exit code and what it printed."""
    lines = ["[library]",
             'cells = ["rfnmos_16x2", "rfnmos_4x2", "rfnmos_8x4", "cascode_16x2", "mirror_n_1x4_w2", "cmim_1x1_5x5", '
             '"spiral_case_gate_rfnmos_8x4", "pair_case_rfnmos_8x4", "stage_case_rfnmos_16x2"]',
             f'schematic = "{CASES}/netlist/{{cell}}.spice"', ""]
    for name, bench in benches:
        keys = bench if isinstance(bench, dict) else {"deck": f"{CASES}/{bench}.sp"}
        lines += ["[[bench]]", f'name = "{name}"', *(f'{key} = "{value}"' for key, value in keys.items()), ""]
    config = tmp_path / "cells.toml"
    config.write_text("\n".join(lines))
    monkeypatch.chdir(REPO)
    status = loads.main([str(config)] + (["--netlists", str(netlists)] if netlists else []))
    return status, capsys.readouterr().out


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    return lambda *benches, netlists=None: run(tmp_path, monkeypatch, capsys, benches, netlists)


def verdict(out):
    return out.strip().splitlines()[-1]


def test_a_bench_at_its_cells_rating_passes(check):
    status, out = check(("within", "within"), ("cmim", "unrated"))
    assert status == loads.PASS, out
    assert "2.4 mA of drain current, within its rating of 2.4 mA" in out
    assert "cmim_1x1_5x5 has no rating" in out
    assert verdict(out).startswith("loads PASS")


def test_a_bench_just_past_its_cells_rating_fails(check):
    status, out = check(("past", "past"))
    assert status == loads.OVER, out
    assert verdict(out) == ("loads FAIL: 1 of 1 benches drive a cell past its rating, 0 cannot be judged; "
                            "worst past: rfnmos_16x2 (Xdut) at 2.41 mA, rated for 2.4 mA, past it by 0.417%")


@pytest.mark.parametrize("first, second", [("quarter", "mirror"), ("mirror", "quarter")])
def test_the_worse_of_two_overloads_comes_first(first, second, check):
    # the mirror is 1.67 times its rating but only 0.4 mA over, the rfnmos 1.25 times and 0.6 mA over:
    # the worse overload is the larger current over rating
    decks = {"quarter": "over_quarter", "mirror": "mirror_over"}
    status, out = check((first, decks[first]), (second, decks[second]))
    assert status == loads.OVER, out
    lines = out.splitlines()
    assert lines[0].startswith("mirror") and "1 mA of output current, past its rating of 0.6 mA by 66.7%" in lines[0]
    assert lines[1].startswith("quarter") and "3 mA of drain current, past its rating of 2.4 mA by 25%" in lines[1]
    assert "worst mirror: mirror_n_1x4_w2 (Xdut) at 1 mA, rated for 0.6 mA, past it by 66.7%" in verdict(out)


def test_a_device_inside_a_cell_at_its_rating_passes(check):
    status, out = check(("nested", "nested_within"))
    assert status == loads.PASS, out
    assert "Xdut.Xdev rfnmos_8x4  PASS  6.6 mA of drain current, within its rating of 6.6 mA" in out


def test_a_device_inside_a_cell_just_past_its_rating_fails(check):
    status, out = check(("nested", "nested_past"), ("within", "within"))
    assert status == loads.OVER, out
    assert verdict(out) == ("loads FAIL: 1 of 2 benches drive a cell past its rating, 0 cannot be judged; "
                            "worst nested: rfnmos_8x4 (Xdut.Xdev) at 6.61 mA, rated for 6.6 mA, past it by 0.152%")


def test_a_device_two_levels_down_is_judged(check):
    status, out = check(("deep", "deep_past"))
    assert status == loads.OVER, out
    assert "Xdut.Xcore.Xin rfnmos_16x2  OVER  2.41 mA of drain current, past its rating of 2.4 mA by 0.417%" in out


@pytest.mark.parametrize("deck, worse, better", [("pair_a_worse", "Xdut.Xa", "Xdut.Xb"),
                                                 ("pair_b_worse", "Xdut.Xb", "Xdut.Xa")])
def test_the_worse_of_two_devices_inside_a_cell_comes_first(deck, worse, better, check):
    status, out = check(("pair", deck))
    assert status == loads.OVER, out
    lines = out.splitlines()
    assert f"{worse} rfnmos_8x4" in lines[0]
    assert "8.25 mA of drain current, past its rating of 6.6 mA by 25%" in lines[0]
    assert f"{better} rfnmos_8x4" in lines[1]
    assert "6.93 mA of drain current, past its rating of 6.6 mA by 5%" in lines[1]
    assert f"worst pair: rfnmos_8x4 ({worse}) at 8.25 mA, rated for 6.6 mA, past it by 25%" in verdict(out)


UNJUDGEABLE = [
    ("no_rating", "holds MOS devices in rfnmos_4x2 but no rating line above its .subckt line"),
    ("garbled_rating", "heads rfnmos_8x4 with a garbled rating line: * wiring carries at most 1,2 mA"),
    ("unstated", "states no current for Xdut: it needs a line .param (or .csparam) load_xdut_ma = N, in mA"),
    ("garbled_current", "states a garbled current load_xdut_ma = 2.4m: it must be a plain number of mA"),
    ("unused", "states load_xdut_ma = 2.4 but never uses it"),
    ("no_netlist", "the netlist of cascode_16x2 is missing"),
    ("missing", "the deck tests/cases/loads/missing.sp is missing"),
    ("nested_unstated", "states no current for Xdut.Xdev: it needs a line .param (or .csparam) load_xdut_xdev_ma = N, "
                        "in mA"),
    ("nested_garbled", "states a garbled current load_xdut_xdev_ma = {6.6 / 2}: it must be a plain number of mA"),
    ("clash", "names Xdut.Xa_xb.Xc and Xdut.Xa.Xb_xc alike, as load_xdut_xa_xb_xc_ma"),
    ("lost", "holds no subcircuit rfnmos_8x4, which lost_case_rfnmos_8x4 uses as Xdev"),
    ("loop", "uses loop_case inside itself (Xback in ring_case)"),
    ("open", "the subcircuit open_case has no .ends"),
    ("inner", "line 5: .subckt inside the subcircuit inner_case"),
    ("include", "line 3 reads another file (.include part_case.spice), but a cell's netlist must hold"),
]


@pytest.mark.parametrize("deck, message", UNJUDGEABLE, ids=[deck for deck, _ in UNJUDGEABLE])
def test_what_cannot_be_judged_fails(deck, message, check):
    status, out = check(("bench", deck), ("within", "within"))
    assert status == loads.CANNOT_JUDGE, out
    assert message in out
    assert verdict(out).startswith("loads CANNOT JUDGE: 0 of 2 benches drive a cell past its rating, 1 cannot be "
                                   "judged; first bench:")


def test_an_overload_is_reported_beside_what_cannot_be_judged(check):
    status, out = check(("unstated", "unstated"), ("past", "past"))
    assert status == loads.OVER, out
    assert out.splitlines()[0].startswith("past") and "CANNOT JUDGE" in out.splitlines()[1]


def test_a_command_on_a_rated_cell_cannot_be_judged(check):
    status, out = check(("ring_c", {"command": "python3 benches/ring_c.py cmim_1x1_5x5 PLUS", "cell": "cmim_1x1_5x5"}))
    assert status == loads.PASS and "a command, nothing to judge: cmim_1x1_5x5 has no rating" in out, out
    status, out = check(("probe", {"command": "python3 benches/probe.py rfnmos_16x2"}))
    assert status == loads.CANNOT_JUDGE, out
    assert "a command states no current, and rfnmos_16x2 is rated for 2.4 mA of drain current" in out


def test_a_command_on_a_cell_with_a_rated_device_inside_cannot_be_judged(check):
    status, out = check(("probe", {"command": "python3 benches/probe.py spiral_case_gate_rfnmos_8x4"}))
    assert status == loads.CANNOT_JUDGE, out
    assert ("a command states no current, and spiral_case_gate_rfnmos_8x4 holds rfnmos_8x4 as Xdev, rated for "
            "6.6 mA of drain current") in out


def test_the_benches_of_the_cell_set_stay_within_their_cells_ratings(tmp_path, monkeypatch, capsys):
    """The real configuration, its decks and the cells' netlists as guardtile writes them now."""
    for primitive, arguments in cellset.CELLS:
        cell = primitive(**arguments)
        cell.write_spice(tmp_path / f"{cell.name}.spice")
    monkeypatch.chdir(REPO)
    status = loads.main(["signoff/cells.toml", "--netlists", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == loads.PASS, out
    spiral = [line for line in out.splitlines() if line.startswith("spiral ")]
    assert len(spiral) == 1 and "Xdut.Xdev rfnmos_8x4" in spiral[0], out
    assert "0 mA of drain current, within its rating of 6.6 mA" in spiral[0]
