import re

import klayout.db as kdb
import pytest

from guardtile import tech
from guardtile.primitives import mirror as mirror_module
from guardtile.primitives.mirror import mirror


def pattern_of(nf_ref, nf_out):
    _, nets = mirror_module.strip_islands(mirror_module.drain_islands(nf_ref, nf_out))
    return "".join("R" if net == "IREF" else "O" for net in nets)


@pytest.mark.parametrize("nf_ref, nf_out, expected", [
    # even counts: common centroid, mirrored about the centre
    (2, 4, "OORROO"),
    (4, 4, "RROOOORR"),
    (2, 8, "OOOORROOOO"),
    (4, 8, "OORROOOORROO"),
    (4, 16, "OOOORROOOOOOOORROOOO"),
    # an odd count takes a one-finger island at an end
    (1, 1, "RO"),
    (1, 4, "ROOOO"),
    (1, 2, "ROO"),
    (2, 5, "OOORROO"),
    (3, 3, "ROORRO"),
    # two reference islands cannot be mirrored about the centre of two slots
    (2, 2, "RROO"),
])
def test_interdigitation_pattern(nf_ref, nf_out, expected):
    assert pattern_of(nf_ref, nf_out) == expected


@pytest.mark.parametrize("nf_ref, nf_out", [(2, 4), (2, 8), (4, 8), (4, 4), (6, 12), (2, 16), (4, 12), (8, 16)])
def test_even_counts_share_the_centroid(nf_ref, nf_out):
    pattern = pattern_of(nf_ref, nf_out)
    assert pattern == pattern[::-1]
    reference = [k for k, role in enumerate(pattern) if role == "R"]
    output = [k for k, role in enumerate(pattern) if role == "O"]
    assert sum(reference) / nf_ref == pytest.approx(sum(output) / nf_out)


@pytest.mark.parametrize("count, slots", [(1, 5), (2, 6), (3, 7), (2, 9), (4, 16), (3, 12), (5, 5)])
def test_spread_is_even(count, slots):
    positions = sorted(mirror_module.spread(count, slots))
    assert len(positions) == count and all(0 <= p < slots for p in positions)
    gaps = [b - a for a, b in zip(positions, positions[1:])]
    assert not gaps or max(gaps) - min(gaps) <= 1
    margins = (positions[0], slots - 1 - positions[-1])
    assert abs(margins[0] - margins[1]) <= 1


def test_spread_leans_the_odd_item_either_way():
    assert mirror_module.spread(1, 4) == {1}
    assert mirror_module.spread(1, 4, lean_right=True) == {2}
    assert mirror_module.spread(1, 5, lean_right=True) == {2}


def region(cell, layer):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer(layer))).merged()


def port_region(cell, name):
    return kdb.Region(kdb.Box(*cell.ports[name].box))


def drawn_pattern(cell):
    """The role of every finger, read from the drawn wiring: D for a dummy, R for the reference, O for the output."""
    activ, poly, cont = region(cell, "Activ"), region(cell, "GatPoly"), region(cell, "Cont")
    metal1, metal2, via1 = region(cell, "Metal1"), region(cell, "Metal2"), region(cell, "Via1")
    strip = activ.interacting(poly)
    iref = metal1.interacting(port_region(cell, "IREF"))
    iout = metal2.interacting(port_region(cell, "IOUT"))
    source = metal2.interacting(port_region(cell, "S"))
    source_metal1 = metal1.interacting(via1 & source)

    def net_of(shapes):
        pieces = metal1.interacting(cont & shapes)
        nets = set()
        if not (pieces & iref).is_empty():
            nets.add("IREF")
        if not (pieces & source_metal1).is_empty():
            nets.add("S")
        if not (metal2.interacting(via1 & pieces) & iout).is_empty():
            nets.add("IOUT")
        assert len(nets) == 1, nets
        return nets.pop()

    islands = sorted((strip - poly).each(), key=lambda p: p.bbox().left)
    channels = sorted((strip & poly).each(), key=lambda p: p.bbox().left)
    assert len(islands) == len(channels) + 1
    roles, nets = [], [net_of(kdb.Region(island)) for island in islands]
    for k, channel in enumerate(channels):
        gate = net_of(poly.interacting(kdb.Region(channel)))
        beside = {nets[k], nets[k + 1]}
        if gate == "S":
            roles.append("D")
            assert "S" in beside
        else:
            assert gate == "IREF" and "S" in beside and len(beside) == 2
            roles.append("R" if "IREF" in beside else "O")
    return "".join(roles), nets


@pytest.mark.parametrize("arguments", [
    dict(polarity="n", nf_ref=1, nf_out=4),
    dict(polarity="n", nf_ref=2, nf_out=4),
    dict(polarity="n", nf_ref=2, nf_out=8, wf=1.0),
    dict(polarity="n", nf_ref=3, nf_out=9, wf=0.5, l=0.2),
    dict(polarity="p", nf_ref=1, nf_out=2),
    dict(polarity="p", nf_ref=2, nf_out=2, wf=1.0, dummies=False),
], ids=lambda a: "_".join(str(v) for v in a.values()))
def test_drawn_wiring_follows_the_pattern(arguments):
    cell = mirror(**arguments)
    roles, nets = drawn_pattern(cell)
    assert roles == cell.params["pattern"]
    assert roles.strip("D") == pattern_of(arguments["nf_ref"], arguments["nf_out"])
    if cell.params["dummies"]:
        # dummies at both ends, gate and outer island on S
        assert roles[0] == roles[-1] == "D" and roles.count("D") == 2
        assert nets[0] == nets[-1] == "S"
    else:
        assert "D" not in roles


def test_pattern_check_catches_a_cut_strap():
    cell = mirror(polarity="n", nf_ref=2, nf_out=4)
    straps = [shape for shape in cell.top.shapes(cell.layer("Metal1")).each()
              if shape.bbox().bottom < 0 < shape.bbox().top and shape.bbox().width() == 210]
    assert len(straps) == 1
    cell.top.shapes(cell.layer("Metal1")).erase(straps[0])
    with pytest.raises(AssertionError):
        drawn_pattern(cell)


def instance_lines(cell):
    return [line.split() for line in cell.subckt.text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("polarity, model", [("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")])
@pytest.mark.parametrize("nf_ref, nf_out", [(1, 4), (2, 4), (3, 3)])
def test_one_instance_per_finger(polarity, model, nf_ref, nf_out):
    cell = mirror(polarity=polarity, nf_ref=nf_ref, nf_out=nf_out, wf=1.0, l=0.15)
    text = cell.subckt.text()
    assert f".subckt {cell.name} IREF IOUT S B\n" in text
    assert not re.search(r"\bm\s*=", text) and "rfmode" not in text
    lines = instance_lines(cell)
    assert len(lines) == nf_ref + nf_out + 2
    for words in lines:
        assert words[5] == model
        assert words[6:] == ["w=1u", "l=0.15u", "ng=1"]
    active = [words for words in lines if not words[0].startswith("XDUMMY")]
    assert sorted(words[1] for words in active) == sorted(["IREF"] * nf_ref + ["IOUT"] * nf_out)
    assert all(words[2:5] == ["IREF", "S", "B"] for words in active)
    dummies = [words for words in lines if words[0].startswith("XDUMMY")]
    assert [words[0] for words in dummies] == ["XDUMMY_L", "XDUMMY_R"]
    assert all(words[2:5] == ["S", "S", "B"] for words in dummies)


def test_dummies_sit_beside_the_end_islands():
    lines = instance_lines(mirror(polarity="n", nf_ref=1, nf_out=4))
    # the reference's one-finger island is the left dummy's inner island
    assert lines[0][:2] == ["XDUMMY_L", "IREF"]
    assert lines[-1][:2] == ["XDUMMY_R", "S"]


def test_no_dummies_writes_active_fingers_only():
    lines = instance_lines(mirror(polarity="n", nf_ref=1, nf_out=2, dummies=False))
    assert [words[0] for words in lines] == ["XR1", "XO1", "XO2"]


def test_pmos_sits_in_nwell_with_psd_over_its_strip():
    cell = mirror(polarity="p", nf_ref=1, nf_out=2)
    activ, poly = region(cell, "Activ"), region(cell, "GatPoly")
    strip = activ.interacting(poly)
    gates = strip & poly
    psd, well = region(cell, "pSD"), region(cell, "NWell")
    assert (strip.sized(tech.PSD_ENCLOSE_PACTIV_NW) - psd).is_empty()
    assert (gates.sized(tech.PSD_ENCLOSE_PGATE) - psd).is_empty()
    assert (strip.sized(tech.NW_ENCLOSE_PACTIV) - well).is_empty()
    assert well.count() == 1 and well.holes().is_empty()
    ring = activ - strip
    assert (ring & psd).is_empty()


def test_nmos_is_outside_nwell_and_psd():
    cell = mirror(polarity="n", nf_ref=1, nf_out=4)
    strip = region(cell, "Activ").interacting(region(cell, "GatPoly"))
    assert region(cell, "NWell").is_empty()
    assert (strip & region(cell, "pSD")).is_empty()


# The ratings hold for 11 years at 125 C: half the process specification's limits at 105 C.
@pytest.mark.parametrize("cell, rating_ma", [
    # Metal2 stripes of 0.3 mA feed two fingers, 0.15 mA each, and four fingers are the output's
    (mirror(polarity="n", nf_ref=1, nf_out=4, wf=2.0), 4 * 0.15),
    # a two-finger reference island feeds its fingers through one Metal1 strap of 0.18 mA
    (mirror(polarity="n", nf_ref=2, nf_out=4, wf=2.0), 4 * 0.09),
    # one contact of 0.15 mA per island feeds two fingers
    (mirror(polarity="p", nf_ref=2, nf_out=4, wf=0.5), 4 * 0.075),
    # two reference islands share the Metal1 bar of the gate, 0.18 mA over four fingers
    (mirror(polarity="n", nf_ref=4, nf_out=8, wf=2.0), 8 * 0.045),
])
def test_current_rating(cell, rating_ma):
    assert cell.params["imax_ma"] == pytest.approx(rating_ma)
    first = cell.subckt.text().splitlines()[0]
    assert first == (f"* wiring carries at most {rating_ma:.3g} mA of output current for 11 years at 125 C, "
                     "taken as 0.5 of the process specification's limits at 105 C")


@pytest.mark.parametrize("width_nm, capacity_ma", [(160, 0.18), (360, 0.18), (365, 0.1825), (1000, 0.5)])
def test_metal1_capacity_either_side_of_the_narrow_limit(width_nm, capacity_ma):
    assert tech.metal1_capacity_ma(width_nm) == pytest.approx(capacity_ma)


BAD = [
    (dict(polarity="x"), r"polarity = 'x'"),
    (dict(nf_ref=0), r"nf_ref = 0: .*at least 1"),
    (dict(nf_out=0), r"nf_out = 0: .*at least 1"),
    (dict(nf_ref=1.0), r"nf_ref = 1.0"),
    (dict(nf_ref=2, nf_out=3), r"nf_out / nf_ref = 3 / 2 is not a whole number"),
    (dict(nf_ref=4, nf_out=2), r"nf_out / nf_ref = 2 / 4 is not a whole number"),
    (dict(wf=0.465), r"wf = 0.465 um is below 0.47 um"),
    (dict(wf=1.001), r"wf = 1.001 um is off the 5 nm grid"),
    (dict(l=0.125), r"l = 0.125 um is below the minimum of 0.13 um"),
    (dict(dummies="yes"), r"dummies = 'yes'"),
    (dict(kit="nokit"), r"kit = 'nokit'"),
]


@pytest.mark.parametrize("arguments, message", BAD)
def test_bad_parameter_names_itself_and_writes_nothing(refuses, arguments, message):
    refuses([(mirror, dict(nf_ref=1, nf_out=2)), (mirror, arguments)], message)


def test_limits_just_inside_draw():
    assert mirror(nf_ref=3, nf_out=6, wf=0.47).params["pattern"] == "DROOOORROOD"
    assert mirror(nf_ref=2, nf_out=2, l=0.13).name == "mirror_n_2x2_w2"
    assert mirror(polarity="p", nf_ref=1, nf_out=1, dummies=False).name == "mirror_p_1x1_w2_nodummies"
