"""The cells that `make` builds and `signoff/cells.toml` signs off."""

from guardtile.primitives.cascode import cascode
from guardtile.primitives.guard_ring import guard_ring
from guardtile.primitives.mirror import mirror
from guardtile.primitives.rfnmos import rfnmos

CELLS = [
    (rfnmos, dict(nf=1, wf=1.0)),
    (rfnmos, dict(nf=4, wf=2.0)),
    (rfnmos, dict(nf=16, wf=2.0)),
    (rfnmos, dict(nf=8, wf=4.0)),
    (rfnmos, dict(nf=3, wf=1.0, dummies=True)),
    (cascode, dict(nf=1, wf=2.0)),
    (cascode, dict(nf=2, wf=2.0)),
    (cascode, dict(nf=16, wf=2.0)),
    (guard_ring, dict(box=(0.0, 0.0, 10.0, 10.0), kind="ptap")),
    (guard_ring, dict(box=(0.0, 0.0, 40.0, 20.0), kind="ptap")),
    (guard_ring, dict(box=(0.0, 0.0, 10.0, 10.0), kind="ntap")),
    (guard_ring, dict(box=(0.0, 0.0, 40.0, 20.0), kind="ntap")),
    (mirror, dict(polarity="n", nf_ref=1, nf_out=1, wf=2.0)),
    (mirror, dict(polarity="n", nf_ref=1, nf_out=4, wf=2.0)),
    (mirror, dict(polarity="n", nf_ref=2, nf_out=4, wf=2.0)),
    (mirror, dict(polarity="p", nf_ref=1, nf_out=2, wf=2.0)),
]
