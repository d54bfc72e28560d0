"""The cells that `make` builds and `signoff/cells.toml` signs off."""

from guardtile.primitives.cascode import cascode
from guardtile.primitives.rfnmos import rfnmos
from guardtile.primitives.shield_line import shield_line

CELLS = [
    (rfnmos, dict(nf=1, wf=1.0)),
    (rfnmos, dict(nf=4, wf=2.0)),
    (rfnmos, dict(nf=16, wf=2.0)),
    (rfnmos, dict(nf=8, wf=4.0)),
    (rfnmos, dict(nf=3, wf=1.0, dummies=True)),
    (cascode, dict(nf=1, wf=2.0)),
    (cascode, dict(nf=2, wf=2.0)),
    (cascode, dict(nf=16, wf=2.0)),
    (shield_line, dict(length=50.0, width=10.0)),
    (shield_line, dict(length=200.0, width=5.0)),
    (shield_line, dict(length=100.0, width=4.0, layer="TopMetal1")),
]
