"""The cells that `make` builds and `signoff/cells.toml` signs off."""

from guardtile.primitives.cascode import cascode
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
]
