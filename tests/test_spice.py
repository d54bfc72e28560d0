import pytest

from guardtile import spice


def test_figures_are_read():
    log = "Circuit: x\nft_ghz              =  1.234500e+02\nid_ma = 4.8\n"
    assert spice.figures(log, ["ft_ghz", "id_ma"]) == {"ft_ghz": 123.45, "id_ma": 4.8}


@pytest.mark.parametrize("log, message", [
    ("", "printed nothing"),
    ("   \n", "printed nothing"),
    ("id_ma = 4.8\n", "no ft_ghz"),
    ("ft_ghz = failed\n", "does not parse"),
    ("ft_ghz = 1.2e+02x\n", "does not parse"),
    ("ft_ghz = nan\n", "does not parse"),
    ("ft_ghz = 1e999\n", "not finite"),
    ("Error: no such vector\nft_ghz = 100\n", "reported an error"),
])
def test_garbled_or_missing_output_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.figures(log, ["ft_ghz"])


def test_agree_just_inside_and_just_past():
    assert spice.agree(100.0, 114.9, 0.15)
    assert spice.agree(100.0, 117.6, 0.15)
    assert not spice.agree(100.0, 117.7, 0.15)


def test_agree_in_both_orders():
    assert spice.agree(117.6, 100.0, 0.15) == spice.agree(100.0, 117.6, 0.15)
    assert spice.agree(117.7, 100.0, 0.15) == spice.agree(100.0, 117.7, 0.15) is False


def test_agree_catches_a_factor_of_two():
    assert not spice.agree(100.0, 200.0, 0.15)
    assert not spice.agree(200.0, 100.0, 0.15)


@pytest.mark.parametrize("first, second", [(float("nan"), 1.0), (1.0, None), ("1", 1.0)])
def test_agree_refuses_garbled_input(first, second):
    with pytest.raises(ValueError):
        spice.agree(first, second, 0.1)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run", ["x"])


def test_run_of_a_broken_deck_fails(tmp_path):
    deck = "broken deck\nR1 a 0 1k\n.control\nop\nlet x = v(nonexistent)\necho \"x = $&x\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", ["x"])


def test_run_reads_a_divider(tmp_path):
    deck = ("divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "echo \"vb_v = $&v(b)\"\n.endc\n.end\n")
    assert spice.run(deck, tmp_path / "run", ["vb_v"]) == {"vb_v": pytest.approx(0.9)}
