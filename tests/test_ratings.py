import math

import klayout.db as kdb
import pytest

from guardtile import tech
from guardtile.primitives import fingers
from guardtile.primitives.cascode import cascode
from guardtile.primitives.mirror import mirror
from guardtile.primitives.rfnmos import rfnmos

# Limits at 125 C, typed from the SG13G2 process specification (section 2.15) at half their 105 C values:
# 0.3 mA a contact, 0.4 mA a Via1, 0.6 mA a Metal2 line up to 0.3 um wide and 2 mA/um above,
# 0.36 mA a Metal1 line up to 0.36 um wide and 1 mA/um above; Via2 and Metal3 as Via1 and Metal2.
CONTACT_MA = 0.15
VIA1_MA = 0.2


def metal2_ma(width_nm):
    return 0.3 if width_nm <= 300 else width_nm / 1000


def metal1_ma(width_nm):
    return 0.18 if width_nm <= 360 else 0.5 * width_nm / 1000


def hand_contacts(width_nm, lift_nm=0):
    """Contacts in a column: 0.16 um cuts at 0.34 um pitch between 0.07 um of Activ at the top and
    0.07 um plus the lift at the bottom (Cnt.a, Cnt.b, Cnt.c)."""
    return (width_nm - 140 - lift_nm + 180) // 340


def steps(lift_nm=0):
    """The finger widths from 1 to 8 um at which one more contact fits, with both ends of the range."""
    widths = {1000, 8000}
    for count in range(1, 30):
        width = 340 * count - 40 + lift_nm
        if 1000 <= width <= 8000:
            widths.add(width)
    return sorted(widths)


def region(cell, layer):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer(layer))).merged()


def islands_of(cell):
    """The contacted islands of the strip from the left, as regions of Activ."""
    poly = region(cell, "GatPoly")
    strip = region(cell, "Activ").interacting(poly)
    contacts = region(cell, "Cont")
    pieces = (strip - poly).merged().interacting(contacts)
    return sorted((kdb.Region(p) for p in pieces.each()), key=lambda r: r.bbox().left)


def hand_rating(cell, driven, drains, strapped=()):
    """The rating counted from the drawing: every contact, via and stripe of each island over its driven
    fingers, the strapped islands' Metal1, the gate's bar and connector, and the buses. A drain island
    (index in drains) leaves the strip on Metal3 through Via1 and Via2, a source island on Metal2."""
    width = round(cell.params["wf"] * 1000)
    contacts, via1, via2 = region(cell, "Cont"), region(cell, "Via1"), region(cell, "Via2")
    metal1 = region(cell, "Metal1")
    band = kdb.Region(kdb.Box(-10**6, 0, 10**6, width))
    limits = []
    islands = islands_of(cell)
    assert len(islands) == len(driven)
    for index, (island, fingers_fed) in enumerate(zip(islands, driven)):
        count = (contacts & island).count()
        if not fingers_fed:
            continue
        limits.append(count * CONTACT_MA / fingers_fed)
        box = island.bbox()
        column = metal1.interacting(contacts & island) & kdb.Region(kdb.Box(box.left - 100, 0, box.right + 100, width))
        if index in strapped:
            strap = metal1 & kdb.Region(kdb.Box(box.left - 2000, -100, box.right + 2000, 0))
            strap = strap.interacting(column)
            limits.append(metal1_ma(strap.bbox().width()) / fingers_fed)
            continue
        vias = (via1 & band).interacting(column)
        limits.append(vias.count() * VIA1_MA / fingers_fed)
        if index in drains:
            upper = (via2 & band).interacting(vias.sized(-1))
            assert upper.count() == vias.count()
            limits.append(upper.count() * VIA1_MA / fingers_fed)
            layer = "Metal3"
        else:
            assert (via2 & band).interacting(vias.sized(-1)).is_empty()
            upper = vias
            layer = "Metal2"
        stripe = (region(cell, layer) & band).interacting(upper)
        assert stripe.count() == 1
        limits.append(metal2_ma(stripe.bbox().width()) / fingers_fed)
    # each finger feeds two islands
    paths = sum(driven) // 2
    if strapped:
        fed = sum(driven[i] for i in strapped)
        x0, y0, x1, y1 = cell.ports["IREF"].box
        limits.append(metal1_ma(x1 - x0) / fed)
        bar = metal1 & kdb.Region(kdb.Box(x0, -20000, x1, -100))
        limits.append(metal1_ma(max(p.bbox().height() for p in bar.each())) / fed)
    for port in ("IOUT" if strapped else "D", "S"):
        x0, y0, x1, y1 = cell.ports[port].box
        limits.append(metal2_ma(min(x1 - x0, y1 - y0)) / paths)
    return min(limits) * paths


@pytest.mark.parametrize("width", steps())
def test_rfnmos_rating_against_a_hand_count(width):
    cell = rfnmos(nf=2, wf=width / 1000)
    counts = [(region(cell, "Cont") & island).count() for island in islands_of(cell)]
    columns = [c.contact_columns for c in cell.rating.columns]
    assert counts == [hand_contacts(width) * c for c in columns]
    if (width + 40) % 340 == 0:
        assert rfnmos(nf=2, wf=(width - 5) / 1000).rating.columns[0].contacts == hand_contacts(width) - 1
    assert cell.params["imax_ma"] == pytest.approx(hand_rating(cell, [1, 2, 1], drains={1}), rel=1e-3)
    assert cell.rating.limit.startswith("contacts")
    assert cell.params["imax_ma"] / (2 * width / 1000) >= fingers.DENSITY_MIN_MA_UM - 1e-9


@pytest.mark.parametrize("width", sorted(set(steps()) | set(steps(fingers.RAIL_LIFT))))
def test_cascode_rating_against_a_hand_count(width):
    cell = cascode(nf=2, wf=width / 1000)
    source, drain, _ = cell.rating.columns
    assert (source.contacts, drain.contacts) == (hand_contacts(width), hand_contacts(width, fingers.RAIL_LIFT))
    assert cell.params["imax_ma"] == pytest.approx(hand_rating(cell, [1, 2, 1], drains={1}), rel=1e-3)
    assert cell.rating.limit.startswith("contacts")
    assert cell.params["imax_ma"] / (2 * width / 1000) >= fingers.DENSITY_MIN_MA_UM - 1e-9


@pytest.mark.parametrize("width", steps())
def test_mirror_rating_against_a_hand_count(width):
    # 1:1 is DROD: S, IREF (one finger), S (two), IOUT (one), S, with the reference island strapped
    cell = mirror(polarity="n", nf_ref=1, nf_out=1, wf=width / 1000)
    assert cell.params["pattern"] == "DROD"
    drain_ma = hand_rating(cell, [0, 1, 2, 1, 0], drains={3}, strapped={1})
    assert cell.params["imax_ma"] == pytest.approx(drain_ma / 2, rel=1e-3)
    assert cell.rating.limit.startswith("contacts")


def test_a_via_row_counted_once_would_be_caught():
    # 1 um fingers need two Via1 columns: one column of two vias (0.4 mA) would rate the island under its
    # three contacts (0.45 mA)
    cell = rfnmos(nf=2, wf=1.0)
    drain = cell.rating.columns[1]
    assert (drain.contacts, drain.via_columns, drain.vias) == (3, 2, 2)
    one_column = 2 * VIA1_MA / 2 * 2
    assert one_column < cell.params["imax_ma"] == pytest.approx(hand_rating(cell, [1, 2, 1], drains={1}))


@pytest.mark.parametrize("cell, rating_ma", [
    # six contacts of 0.15 mA per 2 um island, shared by two fingers: 0.45 mA a finger
    (rfnmos(nf=16, wf=2.0), 16 * 0.45),
    # eleven contacts per 4 um island: 0.825 mA a finger
    (rfnmos(nf=8, wf=4.0), 8 * 0.825),
    # the cascode's lifted drain islands take two columns of four contacts, so its sources' six set it
    (cascode(nf=16, wf=2.0), 16 * 0.45),
    # the 1:4 mirror's output islands of six contacts feed two fingers: four output fingers at 0.45 mA
    (mirror(polarity="n", nf_ref=1, nf_out=4, wf=2.0), 4 * 0.45),
])
def test_cells_of_the_set_rated_at_their_contacts(cell, rating_ma):
    assert cell.params["imax_ma"] == pytest.approx(rating_ma)
    rated = "output" if "nf_ref" in cell.params else "drain"
    assert cell.subckt.text().splitlines()[0] == (
        f"* wiring carries at most {rating_ma:.3g} mA of {rated} current for 11 years at 125 C, "
        "taken as 0.5 of the process specification's limits at 105 C")


@pytest.mark.parametrize("limits, least", [
    ({"contacts of island 1 (D)": 0.45, "buses": 0.3}, "buses"),
    ({"buses": 0.3, "contacts of island 1 (D)": 0.45}, "buses"),
    ({"Via1 of island 1 (D)": 0.4, "contacts of island 1 (D)": 0.45}, "Via1 of island 1 (D)"),
    ({"contacts of island 1 (D)": 0.45, "Via1 of island 1 (D)": 0.4}, "Via1 of island 1 (D)"),
    ({"Metal2 stripe of island 0 (S)": 0.6, "contacts of island 1 (D)": 0.6}, "contacts of island 1 (D)"),
    ({"contacts of island 1 (D)": 0.6, "Metal2 stripe of island 0 (S)": 0.6}, "contacts of island 1 (D)"),
])
def test_the_least_limit_is_named(limits, least):
    assert fingers.least_limit(limits) == least


def test_least_limit_refuses_nothing_to_judge():
    with pytest.raises(ValueError, match="no limit"):
        fingers.least_limit({})


@pytest.mark.parametrize("width_nm, capacity_ma", [(200, 0.3), (300, 0.3), (305, 0.305), (1000, 1.0)])
def test_metal2_capacity_either_side_of_the_narrow_limit(width_nm, capacity_ma):
    assert tech.metal2_capacity_ma(width_nm) == pytest.approx(capacity_ma)


@pytest.mark.parametrize("current_ma, width_nm", [(0.3, 210), (0.3001, 310), (0.9, 900), (0.9001, 910)])
def test_stripe_just_wide_enough(current_ma, width_nm):
    assert fingers.metal2_width_for(current_ma) == width_nm
    assert tech.metal2_capacity_ma(width_nm) >= current_ma
    assert width_nm == 210 or tech.metal2_capacity_ma(width_nm - 10) < current_ma


def test_limits_are_half_of_those_at_105_c():
    assert (tech.IMAX_CONT_MA, tech.IMAX_VIA1_MA, tech.JMAX_M2_MA_UM, tech.IMAX_M2_NARROW_MA) == pytest.approx(
        (CONTACT_MA, VIA1_MA, 1.0, 0.3))


def test_buses_carry_the_rating():
    for cell in (rfnmos(nf=16, wf=2.0), cascode(nf=16, wf=2.0), rfnmos(nf=32, wf=2.0)):
        assert (cell.ports["D"].layer, cell.ports["S"].layer) == ("Metal3", "Metal2")
        for port in ("D", "S"):
            x0, y0, x1, y1 = cell.ports[port].box
            assert metal2_ma(min(x1 - x0, y1 - y0)) >= cell.params["imax_ma"] - 1e-9


# Every corner of the range should be rated at 0.2 mA/um. LU.b leaves room for buses of about 14 um (14 mA)
# beside 8 um fingers, so past about 72 um of fingers the buses rate the device: 9 fingers of 8 um hold,
# 10 do not, nor do the largest devices of the range.
BUSES_TOO_NARROW = pytest.mark.xfail(
    strict=True, reason="listed miss guardtile:miss:rating_*: LU.b leaves no room for buses that carry it")
RANGE = [
    (rfnmos, dict(nf=1, wf=1.0), 1), (rfnmos, dict(nf=1, wf=8.0), 1),
    (rfnmos, dict(nf=32, wf=1.0), 32), (rfnmos, dict(nf=32, wf=2.0), 32), (rfnmos, dict(nf=9, wf=8.0), 9),
    pytest.param(rfnmos, dict(nf=10, wf=8.0), 10, marks=BUSES_TOO_NARROW),
    pytest.param(rfnmos, dict(nf=32, wf=8.0), 32, marks=BUSES_TOO_NARROW),
    (cascode, dict(nf=1, wf=1.0), 1), (cascode, dict(nf=1, wf=8.0), 1), (cascode, dict(nf=32, wf=1.0), 32),
    pytest.param(cascode, dict(nf=32, wf=8.0), 32, marks=BUSES_TOO_NARROW),
    (mirror, dict(nf_ref=1, nf_out=1, wf=1.0), 1), (mirror, dict(nf_ref=1, nf_out=1, wf=8.0), 1),
    (mirror, dict(nf_ref=16, nf_out=16, wf=1.0), 16),
    pytest.param(mirror, dict(nf_ref=16, nf_out=16, wf=8.0), 16, marks=BUSES_TOO_NARROW),
]


@pytest.mark.parametrize("primitive, arguments, rated_fingers", RANGE)
def test_corners_of_the_range_rated_at_0p2_ma_per_um(primitive, arguments, rated_fingers):
    cell = primitive(**arguments)
    assert cell.params["imax_ma"] / (rated_fingers * arguments["wf"]) >= fingers.DENSITY_MIN_MA_UM - 1e-9


def test_largest_device_is_rated_by_its_bus_not_past_it():
    cell = rfnmos(nf=32, wf=8.0)
    assert cell.rating.limit == "buses"
    x0, y0, x1, y1 = cell.ports["D"].box
    assert cell.params["imax_ma"] == pytest.approx(metal2_ma(y1 - y0))
    assert not math.isclose(cell.params["imax_ma"], 32 * 8 * fingers.DENSITY_MIN_MA_UM)
