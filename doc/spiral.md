# Spiral: assumed Q, extraction and sign-off

The spiral is signed off in test cells, one for each spiral of the cell set.
Each test cell is the LNA's gate inductor in miniature: the spiral's lead LA
is the input IN, and its lead LB drops through a via stack from TopMetal2 to
Metal2 and runs on a Metal2 line to the gate of an 8 x 4 um `rfnmos` placed
3 um below the foot of the leads. A Metal1 strap joins the spiral's substrate
ring to the device's bulk ring as VSS. `signoff run signoff/cells.toml`
judges DRC, LVS and extraction of the four cells and two rows on the
three-turn one.

## Q that the model assumes

No field solver is installed, so the spiral's loss is the model's and an
assumption. The model takes the skin effect of TopMetal2 and TopMetal1 from
their sheet resistance and thickness in the kit's interconnect file and
aluminium's temperature coefficient from the kit's ngspice library, and it
assumes 50 ohm cm for the substrate. The Q below is that of the series
branch from -1/Y12 at 24 GHz, the form that the `spiral_q` row measures, as
`PiModel.admittance` gives it on commit b558845 with leads of 20 um.

| spiral | L at 24 GHz | Q at 27 C | Q at 125 C | oxide capacitance |
|---|---|---|---|---|
| `spiral_1t_w10_s2_d50` | 0.123 nH | 14.0 | 12.2 | 28.2 fF |
| `spiral_2t_w6_s2_d76` | 0.706 nH | 16.8 | 14.6 | 42.1 fF |
| `spiral_3t_w6_s2_d60` | 1.161 nH | 19.4 | 16.7 | 45.2 fF |
| `spiral_4t_w4_s2p5_d70` | 2.446 nH | 17.4 | 15.0 | 48.9 fF |

The figures are a little below the Q of the series impedance alone that the
README gives, because -1/Y12 also holds the crossing capacitance between LA
and LB. The aluminium resistivity rises 35% from 27 to 125 C, and in the skin
regime that takes about 14% off Q. A measured spiral may differ from both
columns by the substrate's real resistivity and by current crowding in the
inner turns, which the model leaves out.

## What the kit's deck sees

The kit's KLayout LVS deck extracts the spiral as an `inductor2` device with
w, s, d and nr_r, and it removes TopMetal1 and TopMetal2 inside the IND marker
from connectivity. A short or an open drawn inside the marker is therefore
invisible to LVS, which is why the own check `spiral_path` traces the
winding. For the same reason the shorted-L_S fault of the LNA (step 6) is
drawn as a TopMetal2 strap across the two leads of L_S below the marker's
edge, where the deck's connectivity reaches. That fault is not drawn yet.

## Extraction route

Magic has no inductor device. Read as plain metal, a spiral is a wire that
shorts LA to LB, and `signoff` refuses to extract a cell that holds one. The
project therefore writes its own extracted netlist with
`python3 -m guardtile.pex`, which `make build` runs on every test cell, and
names it as the cell's `extracted` in `signoff/cells.toml`:

1. Every spiral cell is measured from its winding. nr_r is the number of
   TopMetal2 pieces inside the marker and d follows from the outer extent, as
   the kit's deck reads them. w and s are read where the marker's centre line
   crosses the rings, and the lead from the leads below the marker.
2. The drawing is held to what the model describes, and a spiral that
   differs is refused (see below).
3. A device view of the layout is written. Each spiral cell keeps its leads,
   ring and labels and loses its winding inside the marker, and every other
   subcell is flattened into the top cell without its labels. Wiring of the
   top cell inside a marker is refused, because neither the deck nor the
   route would see it.
4. Magic reads the device view with each spiral cell marked as a primitive
   device (`property device "primitive w=... lead=..."`) and extracts
   resistance and capacitance with the commands that `signoff` uses for its
   own "rc" netlists. A primitive's own shapes carry no parasitics. Every
   kit MOSFET is written with `pre_layout=0` and the `rfmode` of its
   schematic device, as `signoff` writes them in its own extractions, so
   the kit's card takes its RF gate and substrate network and leaves the
   wiring to Magic's extraction instead of adding its own estimate. A
   finger is matched to its device by model, w, l and the ports on its
   gate, channel and bulk. The route refuses an extraction whose fingers
   differ from the schematic's in number or kind, and a schematic in which
   two fingers that agree in all of these carry different rfmode values,
   since the extraction cannot tell them apart.
5. Each spiral call is renamed to `inductor2` with its ports in the order
   LA, LB, SUB, and the top cell's ports follow the schematic.

### What the route refuses

The model takes one width w for every ring, underpass and lead, one space s
between the rings and between the leads, and a full TopVia2 array on each
w by w landing (nine cuts for w = 6 um, which is how `PiModel` counts its via
resistance). Neither the kit's deck nor `spiral_path` sees a thin ring or a
missing cut, because both keep the path closed, yet one 0.9 um cut is
1.1 ohm. So the route refuses, with the cell and the place named:

- rings of unequal width or unequal spaces where the centre line crosses them,
  or a centre line that does not cross two pieces for each turn;
- a winding whose width differs from its leads, or leads whose gap differs
  from s;
- TopMetal2 or TopMetal1 inside the marker that is narrower than w anywhere,
  by KLayout's width check;
- a landing that TopMetal2 or TopMetal1 does not cover, or that holds another
  number of cuts than the model assumes, for example "the left landing of the
  crossover between turns 1 and 2 (top, at -9.075, 41 um) holds 1 TopVia2
  cut, where the model assumes 9 for w = 6 um";
- a TopVia2 cut inside the marker on no landing.

The landings are found at the places the spiral's outline gives for the
measured w, s, d and turns. A refused spiral stops `python3 -m
guardtile.pex` with exit 1, so `make build` fails and `signoff` finds no
extracted netlist for the cell. Two deliberate test bugs under
`tests/faults/`, applied to a copy by `tests/test_pex.py`, show it: one
leaves a single cut on the first landing of every spiral, the other draws
every ring 1 um narrower than its leads. `spiral_path` still passes both
three-turn test cells, `make build` fails on each, and it passes on the
unpatched copy. Before this check the route read w and s from the leads and
passed both drawings. One cut on each of the four landings of the
three-turn spiral adds 5.3 ohm at 125 C, and -1/Y12 of `PiModel` at 24 GHz
then gives Q 10.97 against 16.73 with the full arrays, under the
`spiral_q` row's 15
(`test_one_cut_on_each_landing_takes_the_three_turn_spiral_under_the_q_row`
in `tests/test_pex.py` computes both).

### Wiring counted once

The spiral's winding, its leads and their oxide capacitance are counted once,
in the model. The table gives the capacitance of each net of the three-turn
test cell, in fF, in the route's netlist, in the netlist that Magic writes
for the device view before the route rewrites it, and in Magic's extraction
of the same device view with the spiral removed.

| net | route's netlist | Magic, device view | Magic, spiral removed |
|---|---|---|---|
| IN | 0.225 | 0.225 | 0.822 |
| G | 16.581 | 16.581 | 17.172 |
| D | 24.208 | 24.208 | 24.208 |
| S | 29.255 | 29.255 | 29.255 |
| VSS | 41.851 | 41.851 | 42.806 |

`test_the_notes_wiring_table_is_the_routes` in `tests/test_pex.py` computes
the table and compares it with this one, so it holds on every commit that
passes CI. The route keeps every net of Magic's netlist, which
`test_every_net_keeps_its_wiring` holds within 5% or 0.02 fF on all four test
cells. A copy with IN's capacitance doubled, dropped or raised by just over
0.02 fF fails it, as does G 5.1% high or low.

The spiral-removed extraction differs only on the nets whose wiring is drawn
on the spiral's own metal: the top cell's IN pin over the end of lead LA,
G's via stack over the foot of LB, and the VSS strap, whose last 1 um lies on
the spiral's substrate ring. D and S touch no metal of the spiral and agree
exactly. We read this as Magic leaving the capacitance of such an overlap to
the subcell, which carries none as a primitive. That metal belongs to the
spiral, whose model holds its capacitance, so the route's figure is the one
we want, and the removed spiral is no per-net reference. It does show that
the winding is not counted:
`test_the_winding_is_counted_once` holds IN and G within 5% of half the
model's oxide capacitance (22.6 fF) of it, and the whole netlist within 5% of
its total.

klayout-pex was tried on the same three-turn test cell and not kept. It
installed from PyPI into a Python 3.12 environment (klayout-pex 0.11.1) and
its 2.5D engine ran in 9 s, with LA and LB on separate nets. Its netlist did
not serve as it stood. It ran its own bundled LVS deck, not the kit's, which
names the spiral `inductor` with no lead, so every call would need renaming
and a lead supplied by hand. It wrote the eight fingers without
`rfmode=1`, since its deck recognises an RF transistor only by a text on its
ring. With `--mode RC` its own check stopped on that mismatch. It also asks
for KLayout 0.30.13 and Magic 8.3.693 or newer, where the machine has 0.30.8
and 8.3.629, and its 2.5D capacitance (21.1 fF in all) was about half of
Magic's 40.2 fF for the same layout. Its MAGIC engine merged IN into G as
Magic does.

## Sign-off figures

`signoff run signoff/cells.toml`, in `.ci/run` on a fresh clone of commit
559cca9, passes DRC and LVS of the four test cells and accepts the route's
netlists, which hold 55.22 to 57.59 fF of wiring, more than half of what
Magic finds with the spiral read as metal. Its rows use the bench
`benches/spiral.sp` on the route's netlist of the three-turn test cell. The
device is off, so it only loads G, which Y12 does not see, and the figures do
not move with the process corner. Its drain is fed from a current source of
the 0 mA that the bench states for the current check. The figures below are
those of `signoff sim signoff/cells.toml spiral --corner tt` on the same
clone, and the rows' worst points in the run agree with them.

| row | -40 C | 27 C | 125 C | limit |
|---|---|---|---|---|
| `spiral_l`, from -1/Y12 at 24 GHz | 1.156 nH | 1.163 nH | 1.172 nH | 1.126 to 1.196 nH |
| `spiral_q`, Im / Re of -1/Y12 at 24 GHz | 22.25 | 19.41 | 16.70 | at least 15 |

At TT and 27 C the extracted cell gives 0.15% more inductance and 0.1% less
Q than the model alone (1.161 nH and 19.43), which
`test_the_spiral_bench_agrees_with_the_model` holds within 1% and 2%.

The route takes 5.27 s for the three-turn test cell on one core
(`pex_spiral_3t_gate_s` of `python3 -m guardtile.benchmark`, which `make
bench` runs, on commit 559cca9, pinned to one core), against a goal of
2 minutes. On the same machine commit 899815d, before the route read the
winding, took 5.38 s, so the new reading costs nothing that shows. A probe
of 20 calls timed it at about 2 ms for a three-turn spiral.
