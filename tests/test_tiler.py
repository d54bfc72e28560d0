import pytest

from guardtile import tech, tiler


def test_two_finger_strip():
    islands, gates = tiler.strip(["S", "D", "S"], ["G", "G"], 130)
    assert [(s.net, s.x0, s.x1) for s in islands] == [("S", 0, 340), ("D", 470, 850), ("S", 980, 1320)]
    assert [(g.x0, g.x1) for g in gates] == [(340, 470), (850, 980)]


def test_island_widths_follow_the_contact_rules():
    inner = 2 * tech.CONT_TO_GATE + tech.CONT_SIZE
    end = tech.CONT_ACTIV_ENCLOSE + tech.CONT_SIZE + tech.CONT_TO_GATE
    assert (tiler.contacted_island(True), tiler.contacted_island(False)) == (inner, end) == (380, 340)


def test_bare_island_takes_the_callers_width():
    islands, gates = tiler.strip(["S", "x", "D"], ["G1", "G2"], 130, bare_width=270)
    assert islands[1].contacted is False
    assert islands[1].width == 270
    assert gates[1].x0 - gates[0].x1 == 270


def test_bare_island_is_never_below_the_poly_space():
    islands, _ = tiler.strip(["S", "x", "D"], ["G1", "G2"], 130, bare_width=100)
    assert islands[1].width == tech.GAT_SPACE


def test_fingers_are_evenly_pitched():
    islands, gates = tiler.strip(["S", "D"] * 8 + ["S"], ["G"] * 16, 130)
    pitches = {b.x0 - a.x0 for a, b in zip(gates, gates[1:])}
    assert pitches == {510}
    assert islands[-1].x1 == 2 * 340 + 15 * 380 + 16 * 130


@pytest.mark.parametrize("islands, gates, message", [
    (["S", "D"], ["G", "G"], "needs 3 islands"),
    (["x", "D"], ["G"], "bare island cannot end"),
])
def test_bad_strips(islands, gates, message):
    with pytest.raises(ValueError, match=message):
        tiler.strip(islands, gates, 130)


def test_short_gate_refused():
    with pytest.raises(ValueError, match="below 0.13 um"):
        tiler.strip(["S", "D"], ["G"], 125)


def test_row_and_grid():
    assert tiler.row([100, 200, 50], 20) == [0, 120, 340]
    assert tiler.row([100], 20, x0=-50) == [-50]
    assert tiler.grid(2, 3, 10, 20) == [(0, 0), (10, 0), (20, 0), (0, 20), (10, 20), (20, 20)]
    with pytest.raises(ValueError):
        tiler.grid(0, 3, 10, 20)
    with pytest.raises(ValueError):
        tiler.row([100, 0], 20)


def test_strap_spans_first_to_last():
    spans = [tiler.Span("D", 470, 850), tiler.Span("D", 1490, 1870)]
    assert tiler.strap(spans, 0, 200) == (470, 0, 1870, 200)
    assert tiler.strap(spans[::-1], 0, 200) == (470, 0, 1870, 200)
    with pytest.raises(ValueError):
        tiler.strap([], 0, 1)
