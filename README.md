# guardtile

guardtile is a Python library of RF layout primitives for IHP SG13G2, and the
24 GHz inductively degenerated cascode LNA `lna24` that is built from them.
Every primitive draws its GDS and writes its SPICE subcircuit from one set of
parameters, so the layout, the netlist and the model agree by construction.
The LNA is meant to show this by meeting its specification on the extracted
netlist over corners and mismatch, clean in DRC and LVS.

Four primitives are drawn now.

| primitive | parameters | ports | devices in the subcircuit |
|---|---|---|---|
| `rfnmos` | nf, wf, l, dummies | D G S B | nf instances of `sg13_lv_nmos` with w = wf, ng = 1, rfmode = 1 |
| `cascode` | nf, wf, wf2, l | D G1 G2 S B | nf series pairs of `sg13_lv_nmos`, each pair with its own middle node |
| `mirror` | polarity, nf_ref, nf_out, wf, l, dummies | IREF IOUT S B | one `sg13_lv_nmos` or `sg13_lv_pmos` per finger with w = wf, ng = 1, dummies shorted to S |
| `guard_ring` | box, width, kind | RING | none |

Both are drawn on one diffusion strip with vertical fingers, and every gate
is contacted at both ends on poly heads. Sources fall on Via1 and Metal2
stripes to a source bus below the strip. Drains rise to a drain bus that
runs between the rows of gate heads above the strip, so no drain stripe
crosses the bar of a gate whose heads lie beyond the bus. The cascode puts
its input gate there and its cascode gate, an AC ground, below the bus; at
the bottom the cascode gate passes under the input gate's Metal1 bar to a
second row. Each input finger's drain island is the source of its own
cascode finger, with no contact, so the middle node is as small as the poly
rules allow. A closed ptap ring, drawn by `guard_ring`, carries the bulk. A wider cascode finger
(`wf2`) needs a stepped diffusion, which is not drawn yet, so any `wf2`
other than `wf` is refused. No subcircuit carries
`m=`: every finger is its own instance, as `signoff` extracts it. A finger
is at least 0.47 um wide, because a narrower one leaves its Metal1 stripe
under the least Metal1 area (M1.d).

The mirror puts a diode-connected reference and an output device on one
strip, and every gate is IREF. Each drain island is shared by the two
fingers beside it, so the two devices are interleaved island by island. The
reference islands are spread evenly among the output islands and mirrored
about the centre of the strip where the counts allow (2:8 is OOOORROOOO),
and a device with an odd finger count takes a one-finger island at an end
(1:4 is ROOOO). The reference drain islands are strapped on Metal1 to the
gate bar below the strip, and the output drains rise to a Metal2 bus
between the gate rows. A dummy finger at each end has its gate and its
outer island on S. The pMOS mirror lies in NWell with pSD over its strip,
and an ntap ring is its B. The ratio nf_out / nf_ref must be a whole number.

The guard ring leaves a box clear and closes around it: a ptap ring (Activ
under pSD) to the substrate, or an ntap ring (N+ Activ with 0.24 um of NWell
on both sides). It is contacted on every side under Metal1, and RING is
labelled on its left side. The finger devices draw their bulk ring with the
same function, 0.3 um outside everything else they draw. A ring holds no
device, and the LVS of `signoff` refuses a schematic without one, so the
four rings of the set fail LVS while they pass DRC and extraction.

Each finger device also rates its own wiring. From the contacts, vias and
Metal2 stripes it has drawn, and the current limits of the SG13G2 process
specification (section 2.15, 11 years at 105 C), it finds the largest drain
current it can carry, sizes its buses for that current and writes the
figure in the first line of its subcircuit and in `cell.params["imax_ma"]`.
At the least finger pitch a finger carries at most 0.3 mA, so a 16 x 2 um
device is rated for 4.8 mA (0.15 mA/um). A mirror rates its output current.
Its reference islands feed their current along Metal1, 0.36 mA at most in a
line up to 0.36 um wide, so the 1:4 mirror of 2 um fingers is rated for
1.2 mA and the 2:4 mirror for 0.72 mA.

```python
from guardtile.primitives.rfnmos import rfnmos

cell = rfnmos(nf=16, wf=2.0)          # lengths in um, on the 5 nm grid
cell.write_gds("rfnmos_16x2.gds")
cell.write_spice("rfnmos_16x2.spice")
print(cell.ports["G"].box)            # ports are data: name, metal, box in nm
```

## Set-up

Two commands, from the repository's root on a machine with the tools below:

```
make          # builds every layout and netlist, then runs signoff on each configuration
make test     # builds, runs pytest, runs both signoff configurations whole, prints the open rows
```

Both first install the Python packages of `requirements.txt` with pip.
`.ci/run` also installs `make` where it is missing, and calls `make test`.

## Tools

The project needs these tools on PATH: `signoff`, ngspice 45, Magic, Netgen
and KLayout, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, the
extraction and our benches over the corners, and judges every row of a
configuration. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has failed only on rows that stand in
`signoff/pending`, which lists every part of the specification not yet built
or met.

| configuration | contents | verdict now |
|---|---|---|
| `signoff/cells.toml` | the primitives of `guardtile/cellset.py`, with their own rows | FAIL, on the LVS of the four guard rings only |
| `signoff/lna24.toml` | the LNA's locked specification, with no schematic or layout yet | OPEN |

The rows of `signoff/cells.toml` are measured by our benches on the
extracted cells at TT, SS and FF, 1.2 V, and -40, 27 and 125 C. The worst
points below come from `signoff run signoff/cells.toml` in the CI run of
commit 74a6c39, whose stage times are in `doc/ci_times.md`.

| row | bench | worst point | limit |
|---|---|---|---|
| `rfnmos_ft` | fT from \|h21\| at 10 GHz, 16 x 2 um at 0.15 mA/um and 0.6 V | 44.4 GHz at SS, 125 C | at least 30 GHz |
| `cascode_mag` | gain at 24 GHz, 16 x 2 um cascode at 3.5 mA, G2 at VDD | 14.1 dB at SS, 125 C | at least 10 dB |
| `mirror_ratio` | IOUT / IREF of the 1:4 nMOS mirror of 2 um fingers, 0.2 mA into IREF, IOUT at the voltage of IREF | 4.0106 at FF, -40 C | 3.96 to 4.04 |
| `guard_ring_c` | capacitance of the ntap ring around a 40 x 20 um box to the substrate | 8.65 fF at every corner | at most 10 fF |

The figures of the last two rows come from `signoff run signoff/cells.toml`
on the branch that added them. Magic extracts no resistance for a ring that
holds no device. A ptap ring is the substrate node itself, and an ntap ring
carries one capacitor to the substrate, the Metal1 fringe of its edges
(Magic has no capacitance for the NWell junction). That capacitance is the
only figure the extracted netlist holds of a guard ring, so `guard_ring_c`
reports it through a command (`benches/ring_c.py`) that reads the netlist.

Each figure is compared at TT and 27 C with a second simulation in
`tests/test_crosscheck.py`: fT with h21 and gm / Cgg from Y-parameters of two
AC runs, the gain with scikit-rf's maximum available or stable gain from the
same Y-parameters. The extracted cascode has k from 0.69 (FF, -40 C) to 1.04
(SS, 125 C), so at most points its figure is the maximum stable gain. The
design review table keeps that open as finding S1.

The mirror's ratio is held to nf_out / nf_ref within 1% on the extracted
netlist and on the schematic, for the row's nMOS mirror and for a 1:2 pMOS
mirror, and the ring's capacitance to the fringe of its Metal1 edges from
the kit's interconnect file (38 aF/um) within 20%, in
`tests/test_hand_values.py`.

`signoff/lna24.limits.toml` and `signoff/pending` are copies of the locked
specification. The limits copy is never edited, and rows leave the pending
list only when their part is signed off.

## Layout of the repository

| path | contents |
|---|---|
| `guardtile/tech.py` | SG13G2 layers, grid and rule values, each with its section of the SG13G2 layout rules |
| `guardtile/cell.py` | the `Cell` that every primitive returns |
| `guardtile/netlist.py` | subcircuits and instances written as SPICE |
| `guardtile/tiler.py` | fingers on a shared strip, rows and columns |
| `guardtile/primitives/` | one module for each primitive |
| `guardtile/extracted.py` | reads the netlists that `signoff extract` writes |
| `guardtile/cellset.py` | the cells that `make` builds |
| `benches/` | ngspice decks and commands that `signoff` runs on the extracted cells |
| `signoff/` | configurations, the locked limits copy and the pending list |
| `tests/` | pytest suites |
| `doc/` | the design review table and the CI stage times |

`make bench` times the generators on one core: a 64-finger cascode and the
whole cell set, drawn and written to GDS and SPICE.
