import klayout.db as kdb
import pytest

from guardtile import cellset, tech
from guardtile.primitives import fingers
from guardtile.primitives.cascode import cascode
from guardtile.primitives.cmim_array import cmim_array
from guardtile.primitives.guard_ring import guard_ring
from guardtile.primitives.mirror import mirror
from guardtile.primitives.rfnmos import rfnmos
from guardtile.primitives.rppd_string import rppd_string
from guardtile.primitives.shield_line import shield_line

CELLS = [primitive(**arguments) for primitive, arguments in cellset.CELLS] + [
    rfnmos(nf=2, wf=1.0, l=0.2),
    rfnmos(nf=2, wf=8.0),
    rfnmos(nf=5, wf=1.9),
    rfnmos(nf=4, wf=1.0, l=0.5, dummies=True),
    cascode(nf=3, wf=1.0, l=0.15),
    cascode(nf=2, wf=8.0),
    cmim_array(rows=1, cols=1, w=1.14, l=1.145),
    cmim_array(rows=3, cols=2, w=2.5, l=7.0),
    rppd_string(segments=3, w=0.5, l=0.5),
    rppd_string(segments=5, w=2.0, l=3.0),
    shield_line(length=2.0, width=2.0),
    shield_line(length=40.0, width=2.0, layer="Metal5"),
    shield_line(length=44.0, width=12.0, shield="TopMetal1"),
    shield_line(length=30.005, width=0.2, layer="Metal2"),
    guard_ring(box=(-1.5, 2.0, 3.5, 2.5), width=0.5, kind="ptap"),
    guard_ring(box=(0.0, 0.0, 0.62, 0.62), width=1.5, kind="ntap"),
    mirror(polarity="n", nf_ref=3, nf_out=9, wf=1.0, l=0.2),
    mirror(polarity="n", nf_ref=2, nf_out=8, wf=8.0),
    mirror(polarity="p", nf_ref=2, nf_out=2, wf=1.0, dummies=False),
]
BUSES = {"rfnmos": ("D", "S"), "cascode": ("D", "S"), "mirror": ("IOUT", "S")}


def finger_count(cell):
    """Gates over diffusion that the parameters ask for, dummies included."""
    if "wf2" in cell.params:
        return 2 * cell.params["nf"]
    if "nf" in cell.params:
        return cell.params["nf"] + (2 if cell.params.get("dummies") else 0)
    if "nf_ref" in cell.params:
        return len(cell.params["pattern"])
    return 0


def read_back(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell.name)


def region(layout, top, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_every_shape_on_grid(cell, tmp_path):
    layout, top = read_back(cell, tmp_path)
    assert layout.dbu == pytest.approx(0.001)
    count = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0, (layout.get_info(index), point)
            count += 1
    assert count > 0


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_every_port_labelled_on_metal(cell, tmp_path):
    layout, top = read_back(cell, tmp_path)
    labels = {}
    for metal in tech.METALS:
        pin = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        if pin is None:
            continue
        drawn = region(layout, top, metal)
        for shape in top.shapes(pin).each():
            if shape.is_text():
                point = shape.text.trans.disp
                inside = drawn.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                assert not inside.is_empty(), f"{shape.text.string} is not on {metal}"
                labels[shape.text.string] = metal
    assert sorted(labels) == sorted(cell.subckt.ports)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_both_gate_ends_contacted(cell, tmp_path):
    layout, top = read_back(cell, tmp_path)
    poly = region(layout, top, "GatPoly")
    activ = region(layout, top, "Activ")
    contacts = region(layout, top, "Cont")
    channels = poly & activ
    assert channels.count() == finger_count(cell)
    for channel in channels.each():
        box = channel.bbox()
        piece = poly.interacting(kdb.Region(channel))
        assert piece.count() == 1
        on_poly = contacts & piece
        above = [c for c in on_poly.each() if c.bbox().bottom > box.top]
        below = [c for c in on_poly.each() if c.bbox().top < box.bottom]
        assert above and below, f"finger at x = {box.left} lacks a contacted end"


def test_gate_end_check_catches_a_missing_contact(tmp_path):
    cell = rfnmos(nf=2, wf=1.0)
    poly = kdb.Region(cell.top.shapes(cell.layer("GatPoly")))
    shapes = cell.top.shapes(cell.layer("Cont"))
    gate_ends = [shape for shape in shapes.each()
                 if shape.bbox().bottom > 1000 and not poly.interacting(kdb.Region(shape.bbox())).is_empty()]
    assert len(gate_ends) == 2
    shapes.erase(gate_ends[0])
    with pytest.raises(AssertionError, match="lacks a contacted end"):
        test_both_gate_ends_contacted(cell, tmp_path)


def test_cascode_middle_islands_carry_no_contact(tmp_path):
    cell = cascode(nf=2, wf=2.0)
    layout, top = read_back(cell, tmp_path)
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    contacts = region(layout, top, "Cont")
    islands = (activ - poly).merged().not_interacting(region(layout, top, "pSD"))
    contacted = islands.interacting(contacts)
    assert islands.count() == 1 + 2 * 2
    assert contacted.count() == 1 + 2


