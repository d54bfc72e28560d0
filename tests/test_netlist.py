import re

import pytest

from guardtile import netlist
from guardtile.primitives.cascode import cascode
from guardtile.primitives.rfnmos import rfnmos


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.upper().startswith("X")]


def test_rfnmos_port_order():
    assert ".subckt rfnmos_4x2 D G S B\n" in rfnmos(nf=4, wf=2.0).subckt.text()


def test_cascode_port_order():
    assert ".subckt cascode_2x2 D G1 G2 S B\n" in cascode(nf=2, wf=2.0).subckt.text()


@pytest.mark.parametrize("nf", [1, 4, 16])
def test_rfnmos_one_instance_per_finger(nf):
    lines = instance_lines(rfnmos(nf=nf, wf=2.0).subckt.text())
    assert len(lines) == nf
    for words in lines:
        assert words[1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
        assert "w=2u" in words and "ng=1" in words and "rfmode=1" in words and "l=0.13u" in words


def test_dummies_are_instances_tied_to_source():
    lines = instance_lines(rfnmos(nf=3, wf=1.0, dummies=True).subckt.text())
    assert len(lines) == 5
    dummies = [words for words in lines if "DUMMY" in words[0]]
    assert [words[2:4] for words in dummies] == [["S", "S"], ["S", "S"]]
    # with an odd count the right dummy sits beside a drain island
    assert dummies[1][1] == "D"


@pytest.mark.parametrize("nf", [1, 2, 16])
def test_cascode_series_pairs_have_distinct_middle_nodes(nf):
    lines = instance_lines(cascode(nf=nf, wf=2.0).subckt.text())
    assert len(lines) == 2 * nf
    inputs = [words for words in lines if words[2] == "G1"]
    cascodes = [words for words in lines if words[2] == "G2"]
    assert len(inputs) == len(cascodes) == nf
    middles = [words[1] for words in inputs]
    assert len(set(middles)) == nf
    assert not set(middles) & {"D", "G1", "G2", "S", "B"}
    for words in inputs:
        assert words[3:5] == ["S", "B"]
    assert sorted(words[3] for words in cascodes) == sorted(middles)
    assert all(words[1] == "D" for words in cascodes)


@pytest.mark.parametrize("cell", [rfnmos(nf=16, wf=2.0), cascode(nf=16, wf=2.0), rfnmos(nf=3, wf=1.0, dummies=True)])
def test_no_multiplier(cell):
    assert not re.search(r"\bm\s*=", cell.subckt.text())


def test_instance_with_multiplier_is_refused():
    subckt = netlist.Subckt("cell", ("A", "B"))
    subckt.add("X1", ("A", "B"), "model", m=2)
    with pytest.raises(ValueError, match="m="):
        subckt.text()


def test_instance_names_are_unique():
    subckt = netlist.Subckt("cell", ("A",))
    subckt.add("X1", ("A",), "model")
    with pytest.raises(ValueError, match="twice"):
        subckt.add("X1", ("A",), "model")


def test_lengths_are_written_in_um():
    assert netlist.format_value(netlist.um(130)) == "0.13u"
    assert netlist.format_value(netlist.um(2000)) == "2u"
    assert netlist.format_value(netlist.um(1005)) == "1.005u"


def test_model_elements_are_written_as_values():
    model = netlist.Subckt("line", ("A", "B", "GND"))
    model.element("R1", ("A", "m1"), 0.055)
    model.element("L1", ("m1", "B"), 1.8e-11)
    model.element("C1", ("A", "GND"), 3.1e-15)
    assert model.text().splitlines()[1:4] == ["R1 A m1 0.055", "L1 m1 B 1.8e-11", "C1 A GND 3.1e-15"]


@pytest.mark.parametrize("name, nodes, value, message", [
    ("X1", ("A", "B"), 1.0, "not a two-terminal R, L or C"),
    ("R1", ("A", "B", "C"), 1.0, "not a two-terminal R, L or C"),
    ("C1", ("A", "GND"), 0.0, "must be positive"),
    ("L1", ("A", "B"), -1e-12, "must be positive"),
    ("R1", ("A", "B"), float("nan"), "must be positive"),
])
def test_bad_model_element_fails(name, nodes, value, message):
    with pytest.raises(ValueError, match=message):
        netlist.Subckt("line", ("A", "B", "GND")).element(name, nodes, value)


def test_model_element_written_twice_fails():
    model = netlist.Subckt("line", ("A", "B", "GND"))
    model.element("R1", ("A", "B"), 1.0)
    with pytest.raises(ValueError, match="written twice"):
        model.element("R1", ("B", "A"), 1.0)
