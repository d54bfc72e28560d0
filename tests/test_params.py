import pytest

from guardtile import build
from guardtile.primitives.cascode import cascode
from guardtile.primitives.rfnmos import rfnmos

BAD = [
    (rfnmos, dict(nf=0, wf=2.0), r"nf = 0: .*at least 1"),
    (cascode, dict(nf=0, wf=2.0), r"nf = 0: .*at least 1"),
    (rfnmos, dict(nf=2.5, wf=2.0), r"nf = 2.5"),
    (rfnmos, dict(nf=4, wf=0.1), r"wf = 0.1 um is below the model's minimum of 0.15 um"),
    (rfnmos, dict(nf=4, wf=0.3), r"wf = 0.3 um is below 0.47 um"),
    (rfnmos, dict(nf=4, wf=0.465), r"wf = 0.465 um is below 0.47 um"),
    (rfnmos, dict(nf=4, wf=1.002), r"wf = 1.002 um is off the 5 nm grid"),
    (rfnmos, dict(nf=4, wf=2.0, l=0.12), r"l = 0.12 um is below the minimum of 0.13 um"),
    (rfnmos, dict(nf=4, wf=2.0, l=0.1325), r"l = 0.1325 um is off the 5 nm grid"),
    (rfnmos, dict(nf=4, wf=2.0, kit="nokit"), r"kit = 'nokit'"),
    (cascode, dict(nf=2, wf=2.0, kit="nokit"), r"kit = 'nokit'"),
    (cascode, dict(nf=2, wf=2.0, wf2=3.0), r"wf2 = 3.0 um differs .*stepped diffusion is not drawn yet"),
    (cascode, dict(nf=2, wf=2.0, l=0.125), r"l = 0.125 um is below"),
    (cascode, dict(nf=2, wf=0.985), r"wf = 0.985 um is below 0.99 um: the drain column starts above the source rail"),
]


@pytest.mark.parametrize("primitive, arguments, message", BAD)
def test_bad_parameter_names_itself_and_writes_nothing(refuses, primitive, arguments, message):
    refuses([(rfnmos, dict(nf=1, wf=1.0)), (primitive, arguments)], message)


def test_limits_just_inside_draw():
    assert rfnmos(nf=1, wf=0.47).params["wf"] == 0.47
    assert rfnmos(nf=1, wf=1.0, l=0.13).params["l"] == 0.13
    assert cascode(nf=1, wf=2.0, wf2=2.0).params["wf2"] == 2.0


def test_build_writes_both_views(tmp_path):
    names = build.build(tmp_path, [(rfnmos, dict(nf=2, wf=1.0)), (cascode, dict(nf=1, wf=1.0))])
    assert names == ["rfnmos_2x1", "cascode_1x1"]
    for name in names:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "netlist" / f"{name}.spice").read_text().startswith(f"* {name}, written by guardtile")


def test_duplicate_names_are_refused(tmp_path):
    with pytest.raises(ValueError, match="share a name"):
        build.build(tmp_path, [(rfnmos, dict(nf=2, wf=1.0)), (rfnmos, dict(nf=2, wf=1.0))])
    assert list(tmp_path.iterdir()) == []
