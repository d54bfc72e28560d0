"""The cells that `make` builds and `signoff/cells.toml` signs off."""

from guardtile.primitives.cascode import cascode
from guardtile.primitives.cmim_array import cmim_array
from guardtile.primitives.guard_ring import guard_ring
from guardtile.primitives.mirror import mirror
from guardtile.primitives.rfnmos import rfnmos
from guardtile.primitives.rppd_string import rppd_string
from guardtile.primitives.shield_line import shield_line
from guardtile.primitives.spiral import spiral
from guardtile.testcells import spiral_gate

CELLS = [
    (rfnmos, dict(nf=1, wf=1.0)),
    (rfnmos, dict(nf=4, wf=2.0)),
    (rfnmos, dict(nf=16, wf=2.0)),
    (rfnmos, dict(nf=8, wf=4.0)),
    (rfnmos, dict(nf=3, wf=1.0, dummies=True)),
    (cascode, dict(nf=1, wf=2.0)),
    (cascode, dict(nf=2, wf=2.0)),
    (cascode, dict(nf=16, wf=2.0)),
    (cmim_array, dict(rows=1, cols=1, w=5.0, l=5.0)),
    (cmim_array, dict(rows=2, cols=2, w=5.0, l=5.0)),
    (cmim_array, dict(rows=4, cols=4, w=5.0, l=5.0)),
    (cmim_array, dict(rows=1, cols=1, w=10.0, l=10.0)),
    (cmim_array, dict(rows=2, cols=2, w=10.0, l=10.0)),
    (cmim_array, dict(rows=4, cols=4, w=10.0, l=10.0)),
    (rppd_string, dict(segments=1, w=0.5, l=10.0)),
    (rppd_string, dict(segments=2, w=1.0, l=5.0)),
    (rppd_string, dict(segments=6, w=0.5, l=10.0)),
    (shield_line, dict(length=50.0, width=10.0)),
    (shield_line, dict(length=200.0, width=5.0)),
    (shield_line, dict(length=100.0, width=4.0, layer="TopMetal1")),
    (guard_ring, dict(box=(0.0, 0.0, 10.0, 10.0), kind="ptap")),
    (guard_ring, dict(box=(0.0, 0.0, 40.0, 20.0), kind="ptap")),
    (guard_ring, dict(box=(0.0, 0.0, 10.0, 10.0), kind="ntap")),
    (guard_ring, dict(box=(0.0, 0.0, 40.0, 20.0), kind="ntap")),
    (mirror, dict(polarity="n", nf_ref=1, nf_out=1, wf=2.0)),
    (mirror, dict(polarity="n", nf_ref=1, nf_out=4, wf=2.0)),
    (mirror, dict(polarity="n", nf_ref=2, nf_out=4, wf=2.0)),
    (mirror, dict(polarity="p", nf_ref=1, nf_out=2, wf=2.0)),
    (spiral, dict(w=10.0, s=2.0, d=50.0, turns=1)),
    (spiral, dict(w=6.0, s=2.0, d=76.0, turns=2)),
    (spiral, dict(w=6.0, s=2.0, d=60.0, turns=3)),
    (spiral, dict(w=4.0, s=2.5, d=70.0, turns=4)),
    (spiral_gate, dict(w=10.0, s=2.0, d=50.0, turns=1)),
    (spiral_gate, dict(w=6.0, s=2.0, d=76.0, turns=2)),
    (spiral_gate, dict(w=6.0, s=2.0, d=60.0, turns=3)),
    (spiral_gate, dict(w=4.0, s=2.5, d=70.0, turns=4)),
]


def own_extraction():
    """The cells that hold spirals, which signoff takes from guardtile.pex instead of its own extraction."""
    return [primitive(**arguments).name for primitive, arguments in CELLS if primitive is spiral_gate]
