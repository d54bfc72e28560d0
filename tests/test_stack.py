from pathlib import Path

import pytest

from guardtile import stack

CASES = Path(__file__).resolve().parent / "cases" / "itf"


def test_kit_stack_heights():
    kit = stack.read()
    assert kit.bottom("Metal1") == pytest.approx(1.48)
    assert kit.top("Metal1") == pytest.approx(1.90)
    assert kit.bottom("TopMetal1") == pytest.approx(6.83)
    assert kit.bottom("TopMetal2") == pytest.approx(11.63)
    assert kit.sheet_resistance("TopMetal2") == pytest.approx(0.011)
    assert kit.sheet_resistance("TopMetal1") == pytest.approx(0.018)
    assert kit.thickness("TopMetal2") == pytest.approx(3.0)


@pytest.mark.parametrize("upper, lower, height_um", [
    ("TopMetal2", "Metal1", 9.73),
    ("TopMetal1", "Metal1", 4.93),
    ("Metal5", "Metal1", 3.59),
    # the TopVia2 and TopVia1 heights of the kit's 2.5-D view
    ("TopMetal2", "TopMetal1", 2.80),
    ("TopMetal1", "Metal5", 0.85),
])
def test_kit_gaps(upper, lower, height_um):
    height, permittivity = stack.read().gap(upper, lower)
    assert height == pytest.approx(height_um)
    assert permittivity == pytest.approx(4.1)


def test_gap_through_two_dielectrics_is_in_series():
    two = stack.read(CASES / "two_metals.itf")
    assert two.bottom("Metal1") == 1.0 and two.bottom("TopMetal2") == 6.0
    height, permittivity = two.gap("TopMetal2", "Metal1")
    assert height == pytest.approx(4.0)
    assert permittivity == pytest.approx(4.0 / (2.0 / 2.0 + 2.0 / 4.0))


def test_gap_in_the_wrong_order_fails():
    with pytest.raises(stack.StackError, match="Metal1 does not lie above TopMetal2"):
        stack.read(CASES / "two_metals.itf").gap("Metal1", "TopMetal2")


def test_missing_file_fails(tmp_path):
    with pytest.raises(stack.StackError, match="not found"):
        stack.read(tmp_path / "none.itf")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stack.StackError, match="PDK_ROOT is not set"):
        stack.read()


def test_missing_layer_fails():
    missing = stack.read(CASES / "missing_layer.itf")
    with pytest.raises(stack.StackError, match="no conductor TopMetal2"):
        missing.gap("TopMetal2", "Metal1")
    with pytest.raises(stack.StackError, match="no conductor TopMetal2"):
        missing.sheet_resistance("TopMetal2")


@pytest.mark.parametrize("case, message", [
    ("garbled_line", r"line 9: cannot read 'CONDUCTOR Metal1"),
    ("garbled_value", r"line 6: RPSQ = '0.0l' in TopMetal2 is not a number"),
    ("no_thickness", r"line 9: Metal1 has no THICKNESS"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(stack.StackError, match=message):
        stack.read(CASES / f"{case}.itf")


def test_conductor_above_every_dielectric_fails():
    with pytest.raises(stack.StackError, match="line 2: conductor Metal1 lies under no dielectric"):
        stack.read(CASES / "conductor_on_top.itf")


def test_oxide_under_a_conductor_is_in_series_from_the_substrate():
    """Under TopMetal2 of the two-metal stack: 1 um of ER=4, 3 um of ER=2 and 2 um of ER=4."""
    height, permittivity = stack.read(CASES / "two_metals.itf").over_substrate("TopMetal2")
    assert height == pytest.approx(6.0)
    assert permittivity == pytest.approx(6.0 / (1 / 4 + 3 / 2 + 2 / 4))


def test_kit_oxide_under_topmetal2():
    height, permittivity = stack.read().over_substrate("TopMetal2")
    assert height == pytest.approx(11.63)
    assert 4.1 < permittivity < 4.3


def test_via_resistance_and_its_missing_cases():
    assert stack.read(CASES / "two_metals.itf").via_resistance("TopVia") == pytest.approx(1.0)
    assert stack.read().via_resistance("TopVia2") == pytest.approx(1.1)
    with pytest.raises(stack.StackError, match="no via TopVia2"):
        stack.read(CASES / "two_metals.itf").via_resistance("TopVia2")
    with pytest.raises(stack.StackError, match="via TopVia has no RPV"):
        stack.read(CASES / "via_without_rpv.itf").via_resistance("TopVia")
