"""Via stacks, the placement of one cell in another, and the test cell that joins a spiral to a gate."""

import pytest

from guardtile import tech
from guardtile.cell import Cell
from guardtile.primitives import via_stack
from guardtile.primitives.rfnmos import rfnmos
from guardtile.testcells import spiral_gate


def fresh():
    return Cell.new("stack", ("A",))


# Hand counts: each via layer fills the box less the larger enclosure on every side, at its array space.
# Via1 to Via4 keep 0.05 um and sit at 0.19 + 0.29 um pitch, TopVia1 0.42 um at 0.84 um, TopVia2 0.5 um
# at 1.96 um. On a 6 x 2 um foot: (5.9 + 0.29) / 0.48 = 12 by (1.9 + 0.29) / 0.48 = 4, then 5.16 by 1.16 um
# gives 6 by 1, and 5 by 1 um gives 3 by 1.
@pytest.mark.parametrize("box, bottom, top, cuts", [
    ((0, 0, 6000, 2000), "Metal2", "TopMetal2", {"Via2": 48, "Via3": 48, "Via4": 48, "TopVia1": 6, "TopVia2": 3}),
    ((0, 0, 2000, 2000), "Metal1", "Metal2", {"Via1": 16}),
    ((0, 0, 4000, 2000), "Metal5", "TopMetal2", {"TopVia1": 4, "TopVia2": 2}),
])
def test_cut_counts_against_a_hand_count(box, bottom, top, cuts):
    cell = fresh()
    assert via_stack.draw(cell, box, bottom, top) == cuts
    for metal in tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]:
        assert cell.shapes(metal) == [box]


@pytest.mark.parametrize("bottom, top, message", [
    ("TopMetal2", "Metal2", "from a lower metal to a higher one"),
    ("Metal2", "Metal2", "from a lower metal to a higher one"),
    ("Metal0", "Metal2", "from a lower metal to a higher one"),
])
def test_a_stack_that_runs_the_wrong_way_is_refused(bottom, top, message):
    with pytest.raises(ValueError, match=message):
        via_stack.draw(fresh(), (0, 0, 2000, 2000), bottom, top)


@pytest.mark.parametrize("box, top, message", [
    ((0, 0, 1995, 2000), "TopMetal2", "narrower than the least TopMetal2 width of 2.0 um"),
    ((0, 0, 2000, 1635), "TopMetal1", "narrower than the least TopMetal1 width of 1.64 um"),
])
def test_a_stack_narrower_than_its_top_metal_is_refused(box, top, message):
    with pytest.raises(ValueError, match=message):
        via_stack.draw(fresh(), box, "Metal2", top)


def test_placed_ports_move_with_the_cell_and_a_second_placement_repeats_it():
    parent = Cell.new("parent", ("G",))
    device = rfnmos(nf=2, wf=2.0)
    ports = parent.place(device, 1000, -2000)
    x0, y0, x1, y1 = device.ports["G"].box
    assert ports["G"].box == (x0 + 1000, y0 - 2000, x1 + 1000, y1 - 2000)
    parent.place(device, 20000, 0)
    assert [subckt.name for subckt in parent.children] == [device.name]
    assert parent.top.child_instances() == 2
    assert parent.layout.cells() == 2
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Cell.new("other", ("G",)).place(device, 1002, 0)


def test_the_test_cell_schematic_joins_the_spiral_to_the_gate():
    cell = spiral_gate(w=6.0, s=2.0, d=60.0, turns=3)
    assert cell.subckt.ports == ("IN", "G", "D", "S", "VSS")
    calls = {instance.model: instance.nodes for instance in cell.subckt.instances}
    assert calls == {"spiral_3t_w6_s2_d60": ("IN", "G", "VSS"), "rfnmos_8x4": ("D", "G", "S", "VSS")}
    assert [subckt.name for subckt in cell.children] == ["spiral_3t_w6_s2_d60", "rfnmos_8x4"]
