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

1. Every spiral cell is measured from its drawing: nr_r is the number of
   TopMetal2 pieces inside the marker and d follows from the outer extent, as
   the kit's deck reads them, while w, s and the lead come from the two leads
   below the marker.
2. A device view of the layout is written. Each spiral cell keeps its leads,
   ring and labels and loses its winding inside the marker, and every other
   subcell is flattened into the top cell without its labels. Wiring of the
   top cell inside a marker is refused, because neither the deck nor the
   route would see it.
3. Magic reads the device view with each spiral cell marked as a primitive
   device (`property device "primitive w=... lead=..."`) and extracts
   resistance and capacitance with the commands that `signoff` uses for its
   own "rc" netlists. A primitive's own shapes carry no parasitics.
4. Each spiral call is renamed to `inductor2` with its ports in the order
   LA, LB, SUB, and the top cell's ports follow the schematic.

The spiral's winding, its leads and their oxide capacitance are thus counted
once, in the model. For the three-turn test cell the route's netlist holds
0.23 fF on IN and 16.2 fF on G, against 0.82 and 16.8 fF in Magic's
extraction of the same layout with the spiral removed, while half the model's
oxide capacitance is 22.6 fF. These are figures of a probe run on commit
b558845, which `test_the_winding_is_counted_once` in `tests/test_pex.py`
repeats. It allows each net 5% of that half oxide capacitance away from the
wiring alone, and the whole netlist 5% away from the wiring's total.
`signoff` accepts the route's netlists: they match the schematics and hold
47.3 to 49.6 fF of wiring, more than half of what Magic finds with the
spiral read as metal.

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

`signoff run signoff/cells.toml` on commit b558845, with the bench
`benches/spiral.sp` on the route's netlist of the three-turn test cell. The
device is off, so it only loads G, which Y12 does not see, and the figures do
not move with the process corner.

| row | -40 C | 27 C | 125 C | limit |
|---|---|---|---|---|
| `spiral_l`, from -1/Y12 at 24 GHz | 1.156 nH | 1.163 nH | 1.172 nH | 1.126 to 1.196 nH |
| `spiral_q`, Im / Re of -1/Y12 at 24 GHz | 22.25 | 19.41 | 16.70 | at least 15 |

At TT and 27 C the extracted cell gives 0.15% more inductance and 0.1% less
Q than the model alone (1.161 nH and 19.43), which
`test_the_spiral_bench_agrees_with_the_model` holds within 1% and 2%.

The route takes 4.0 s for the three-turn test cell on one core
(`pex_spiral_3t_gate_s` of `make bench` on commit b558845), against a goal of
2 minutes.
