import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from guardtile import extracted

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def ring_c_ff(path, cell):
    _, elements = extracted.read(path, cell)
    return extracted.capacitance(elements, "RING") * 1e15


@pytest.mark.parametrize("name", ["extracted_rings.spice", "extracted_rings_reversed.spice"])
def test_each_ring_is_read_by_name_in_either_order(name):
    assert ring_c_ff(CASES / name, "ring_small") == pytest.approx(3.0)
    assert ring_c_ff(CASES / name, "ring_large") == pytest.approx(8.0)


def test_pieces_count_as_the_net_and_capacitance_inside_it_does_not():
    _, elements = extracted.read(CASES / "extracted_rings.spice", "ring_large")
    assert [item.name for item in elements] == ["Cw0", "Cw1", "Rfloat0", "Rsubstrate"]
    assert extracted.capacitance(elements, "RING") == pytest.approx(8e-15, rel=1e-9, abs=0)


def test_ports_are_read():
    ports, _ = extracted.read(CASES / "extracted_rings.spice", "ring_small")
    assert ports == ("RING",)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3meg", 3e6), ("4.7e-15", 4.7e-15),
                                         ("1m", 1e-3), ("10", 10.0), ("2K", 2e3)])
def test_values_with_suffixes(text, value):
    assert extracted.value_of(text) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("cell, message", [
    ("ring_garbled", "cannot read 'Cw0 RING untied_substrate'"),
    ("ring_unknown", "cannot read 'Q1"),
    ("ring_bad_value", "is not a value"),
    ("ring_nothere", "holds no subcircuit ring_nothere"),
])
def test_garbled_or_missing_cell_fails(cell, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read(CASES / "extracted_garbled.spice", cell)


def test_a_net_with_no_capacitor_fails():
    _, elements = extracted.read(CASES / "extracted_garbled.spice", "ring_bare")
    with pytest.raises(extracted.NetlistError, match="no capacitor joins RING"):
        extracted.capacitance(elements, "RING")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="no netlist"):
        extracted.read(tmp_path / "none.spice", "ring_small")


def test_a_cell_written_twice_fails(tmp_path):
    text = (CASES / "extracted_rings.spice").read_text()
    path = tmp_path / "twice.spice"
    path.write_text(text + text)
    with pytest.raises(extracted.NetlistError, match="written twice"):
        extracted.read(path, "ring_small")


def run_command(netlist, cell):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "benches/ring_c.py", cell, "RING"], cwd=REPO, env=environment,
                          capture_output=True, text=True)


def row_limit():
    config = tomllib.loads((REPO / "signoff" / "cells.toml").read_text())
    (row,) = [spec for spec in config["spec"] if spec["name"] == "guard_ring_c"]
    return row["max"]


@pytest.mark.parametrize("cell, inside", [("ring_inside", True), ("ring_past", False)])
def test_command_either_side_of_the_row_limit(cell, inside):
    result = run_command(CASES / "extracted_ring_limit.spice", cell)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "ring_c_ff"
    assert (float(value) <= row_limit()) == inside


@pytest.mark.parametrize("netlist, cell, message", [
    (None, "ring_small", "SIGNOFF_NETLIST is not set"),
    (CASES / "missing.spice", "ring_small", "no netlist"),
    (CASES / "extracted_garbled.spice", "ring_garbled", "cannot read"),
    (CASES / "extracted_garbled.spice", "ring_bare", "no capacitor"),
])
def test_command_fails_without_a_figure(netlist, cell, message):
    result = run_command(netlist, cell)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_capacitance_between_two_nets_counts_their_pieces():
    _, elements = extracted.read(CASES / "extracted_coupling.spice", "core")
    # G1x is another net, whose name only begins with G1
    assert extracted.between(elements, "D", "G1") == pytest.approx(0.25e-15, rel=1e-9, abs=0)


def test_capacitance_between_two_nets_in_both_orders():
    _, elements = extracted.read(CASES / "extracted_coupling.spice", "core")
    assert extracted.between(elements, "G1", "D") == extracted.between(elements, "D", "G1")
    assert extracted.between(elements, "G2", "D") == pytest.approx(3.0e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("cell, first, second, message", [
    ("bare", "D", "G1", "no capacitor joins D to G1"),
    ("core", "D", "D", "one net"),
])
def test_capacitance_between_fails_without_a_capacitor(cell, first, second, message):
    _, elements = extracted.read(CASES / "extracted_coupling.spice", cell)
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.between(elements, first, second)


@pytest.mark.parametrize("node, net, inside", [
    ("G", "G", True), ("G__3", "G", True), ("G.t1", "G", True), ("G.n12", "G", True),
    ("GATE", "G", False), ("XG.t1", "G", False), ("IN", "G", False),
])
def test_pieces_of_signoff_and_of_magic_count_as_their_net(node, net, inside):
    assert extracted.on_net(node, net) is inside


def test_subcircuits_split_a_netlist_with_the_lines_outside_them():
    text = ".subckt a X Y\nR1 X Y 1\n.ends a\nC9 X Y 1f\n.subckt b P\n.ends\n"
    blocks, outside = extracted.subcircuits(extracted.numbered_lines(text), "case")
    assert [(block.name, block.number, block.body) for block in blocks] == [
        ("a", 1, ((2, "R1 X Y 1"),)), ("b", 5, ())]
    assert outside == [(4, "C9 X Y 1f")]


@pytest.mark.parametrize("text, message", [
    (".subckt a X\n.subckt b Y\n.ends b\n.ends a\n", "case, line 2: .subckt inside the subcircuit a"),
    (".subckt\n.ends\n", "case, line 1: .subckt without a name"),
    ("R1 X Y 1\n.ends\n", "case, line 2: .ends with no open subcircuit"),
    (".subckt a X\n.ends b\n", "case, line 2: .ends b inside the subcircuit a"),
    (".subckt a X\nR1 X Y 1\n", "case: the subcircuit a has no .ends"),
])
def test_subcircuits_that_do_not_nest_or_end_fail(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.subcircuits(extracted.numbered_lines(text), "case")
