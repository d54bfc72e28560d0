# guardtile

guardtile is a Python library of RF layout primitives for IHP SG13G2, and the
two-stage 24 GHz LNA `lna24` that is built from them: an inductively
degenerated cascode whose common-gate device is AC-coupled, then a
common-source gain stage. Every primitive draws its GDS and writes its SPICE subcircuit from one set of
parameters, so the layout, the netlist and the model agree by construction.
The LNA is meant to show this by meeting its specification on the extracted
netlist over corners and mismatch, clean in DRC and LVS.

## Set-up

Two commands, from the repository's root on a machine with the tools below:

```
make          # builds every layout and netlist and the spiral test cells' own extraction, then runs signoff on each configuration
make test     # builds, runs the own checks and pytest, runs both signoff configurations whole, prints the open rows
```

Both first install the Python packages of `requirements.txt` with pip.
`.ci/run` also installs `make` where it is missing, and calls `make test`.

## Primitives

Eight primitives are drawn now, and the spiral is signed off in test cells
beside an `rfnmos`. The LNA and its bias reference come in later steps.

| primitive | parameters | ports | devices in the subcircuit |
|---|---|---|---|
| `rfnmos` | nf, wf, l, dummies | D G S B | nf instances of `sg13_lv_nmos` with w = wf, ng = 1, rfmode = 1 |
| `cascode` | nf, wf, wf2, l | D G1 G2 S B | nf series pairs of `sg13_lv_nmos`, each pair with its own middle node |
| `mirror` | polarity, nf_ref, nf_out, wf, l, dummies | IREF IOUT S B | one `sg13_lv_nmos` or `sg13_lv_pmos` for each finger with w = wf, ng = 1, dummies shorted to S |
| `cmim_array` | rows, cols, w, l | PLUS MINUS | one `cap_cmim` for each unit with the unit's w and l, top plate first |
| `rppd_string` | segments, w, l | A B | one `rppd` for each segment with w, l and b = 0, in series through the strap nodes |
| `guard_ring` | box, width, kind | RING | none |
| `spiral` | w, s, d, turns, lead | LA LB SUB | one `inductor2` with w, s, d, nr_r and lead, modelled by `models/inductor2.spice` |
| `shield_line` | length, width, layer, shield | A B GND | none; its model view is a lumped RLC ladder |

No subcircuit carries `m=`: every finger and every unit is its own instance,
as `signoff` extracts it.

```python
from guardtile.primitives.rfnmos import rfnmos

cell = rfnmos(nf=16, wf=2.0)          # lengths in um, on the 5 nm grid
cell.write_gds("rfnmos_16x2.gds")
cell.write_spice("rfnmos_16x2.spice")
print(cell.ports["G"].box)            # ports are data: name, metal, box in nm
```

### Parameter ranges

Every primitive checks its numeric parameters against a stated range before
anything is drawn. The lower end is the kit's layout rule where one applies,
and the upper end is our own choice, with its reason beside its constant in
the primitive's module. A value outside its range, NaN, an infinity, a bool
or anything that is not a number is refused with a ValueError (SpiralError
for the spiral) that names the parameter, the value and the range, for
example `d = nan: must be a finite length from 58.3 to 300 um`. Rules that
tie two parameters together still apply inside the ranges: the MIM area
rules MIM.f and MIM.g, a shield line's least metal area, a guard ring's least
box and TM2.bR for the spiral's leads. One check in
`guardtile/primitives/params.py` serves every primitive, and each
primitive's tests refuse NaN, both infinities and a value just past each end,
and draw a cell at each end.

| primitive | parameter | range | reason for the upper end |
|---|---|---|---|
| `rfnmos`, `cascode`, `mirror` | wf | 1 to 8 um | the finger devices' rated range (Current ratings below) |
| `rfnmos`, `cascode`, `mirror` | nf, nf_ref + nf_out | 1 to 32 fingers | as wf |
| `cascode` | wf2 | wf to twice wf, at most 8 um | as wf |
| `rfnmos`, `cascode`, `mirror` | l | 0.13 to 2 um | the RF devices use the least length, and a bias mirror needs no more |
| `cmim_array` | rows, cols | 1 to 64 | 64 units of 10 um at the MIM.b space span 678 um, about the side of the 0.5 mm2 core |
| `cmim_array` | w, l | 1.14 um (MIM.a) to 100 um | ten times the set's largest unit, with MIM.g (5625 um2) bounding the area |
| `rppd_string` | segments | 1 to 32 | 32 segments of 0.5 x 100 um are about 1.7 Mohm, more than any resistor of the LNA |
| `rppd_string` | w | 0.5 um (Rppd.a) to 10 um | twenty times Rppd.a |
| `rppd_string` | l | 0.5 um (Rppd.e) to 100 um | a larger value is folded into more segments |
| `guard_ring` | box x0, y0, x1, y1 | -1000 to 1000 um | the 0.5 mm2 core is about 710 um across |
| `guard_ring` | width | 0.3 um (one contact with its enclosures) to 30 um | wider Metal1 needs slits (Slt.c) |
| `spiral` | turns | 1 to 8 | the set's 2.2 nH spiral has four turns |
| `spiral` | w | 2 um (TM2.a) to 30 um | wider TopMetal2 needs slits (Slt.c) |
| `spiral` | s | 2 um (TM2.b) to 3 w | the current-sheet expression holds while the space is comparable to the width |
| `spiral` | d | the least opening with room for the crossovers, or with one turn for the leads, to 300 um | about four times the set's widest opening (76 um) |
| `spiral` | lead | 12 um (the marker's 10 um margin and a 2 um port) to 120 um | a longer feed is a `shield_line`, whose sections are at most 123 um at 60 GHz |
| `shield_line` | length | the layer's least width to 1000 um | a lead across the whole core with margin |
| `shield_line` | width | the layer's least width to 30 um | wider metal needs slits (Slt.c) |

The spiral's model `PiModel` takes lengths from one 5 nm grid step up to the
same upper ends, so schematic studies can use lengths that the spiral does
not draw.

### Finger devices

`rfnmos`, `cascode` and `mirror` are drawn on one diffusion strip with
vertical fingers, and every gate is contacted at both ends on poly heads.
Each source island carries its current on a Metal2 stripe down to a source
bus below the strip. Each drain island lifts its current through Via1 and
Via2 rows along the finger onto a Metal3 stripe, which rises to a drain bus
above the strip. The drain's Metal2 ends with the strip, so Metal3 alone
carries the drain current out of it. `rfnmos` has its upper gate heads just
above the strip, below the drain bus, where its poly is short, except with
dummies, whose ties take that row. The cascode puts its input gate's upper
heads beyond the drain bus and its cascode gate, an AC ground, below it, and
at the bottom the cascode gate passes under the input gate's Metal1 bar to a
second row. Each input finger's drain island is the source of its own
cascode finger, with no contact, so the middle node is as small as the poly
rules allow. Every finger device takes fingers of 1 to 8 um and at most 32
fingers (32 pairs for the cascode, `nf_ref + nf_out` for the mirror), and
refuses anything else, NaN and infinity included, with the range in its
message. A wider cascode finger (`wf2`, from `wf` to twice `wf` and at most
8 um) needs a stepped diffusion, which is not drawn yet, so the cascode cell
refuses any `wf2` other than `wf`, and `cascode_netlist` writes the
subcircuit alone for schematic studies.

The cascode keeps its drain wiring off the input gate. The input gate's
fingers pass under the drain bus and under the cascode gate's bar in row 0,
so a drain column or bus that faces them couples the output straight back to
the input, past the cascode. The cascode gate's bar in the low row therefore
widens into a Metal1 plate from the bar up to the top of the drain bus, a
Metal1 rail on S runs along the strip one Metal1 space above its bottom edge
and joins the source columns, and every drain column starts one wide Metal1
space (M1.e) above that rail. The drain is bussed at that shielded end only,
and its stripes keep 0.25 um in plan from every input finger, the islands
widening where a wide stripe would come nearer. `tests/test_cascode_drain.py`
traces the drain, the input gate and the shield from their labels and finds
no drain metal over or within 0.2 um of the input gate's poly and bars that
the shield does not cover, and a deliberate test bug
(`tests/faults/cascode_drain_bus_below.patch`) that adds a drain bus below
the source bus fails it. In the netlist that `signoff extract
signoff/cells.toml cascode_16x2` writes, the capacitance between D and G1
fell from 1.351 fF (commit 65e8adc) to 0.278 fF (commit ca64db9) and is
0.241 fF on commit 8c7c8ec. Each device closes with a guard ring as B,
0.3 um outside everything else it draws: a ptap ring for nMOS, an ntap ring
for pMOS.

The mirror puts a diode-connected reference and an output device on one
strip, and every active gate is IREF. Each drain island is shared by the two
fingers beside it and the islands between them are S, so a lone reference
finger cannot sit between two output fingers: one of them would share its
drain island. The reference fingers therefore sit in the middle of the strip
in two-finger islands, and an odd reference count lies between two inner
dummy fingers. The output fingers are split equally on both sides in
two-finger islands, and a side with an odd count takes a one-finger island
at the end of the strip. With the end dummies, 1:4 is DOODRDOOD and 2:4 is
DOORROOD. Where the output count is even the strip is mirrored about its
centre and the two centroids are equal, so a linear gradient cancels in the
ratio. Where it is odd, the interleaved strip, with the reference islands
spread among the output islands and an odd count's one-finger island at an
end, is drawn instead if it puts the centroids closer, or as close with
fewer fingers, so 1:1 is DROD and 3:3 is DROORROD. The reference drain
islands are strapped on Metal1 to the gate bar below the strip, and the
output drains rise on Metal3 to a bus between the gate rows. Every dummy has
its gate and its source on S, and the inner dummy beside a lone reference
finger lies between the reference's drain island and an S island, so it is
off. The pMOS mirror lies in NWell with pSD over its strip. The ratio
nf_out / nf_ref must be a whole number.

#### Current ratings

Each finger device rates its own wiring for 11 years at 125 C, the
specification's top temperature, and writes the figure in
`cell.params["imax_ma"]`, in the comment line that heads its subcircuit and,
with the part that sets it and every column, in `cell.rating`. The SG13G2
process specification (section 2.15, Maximum Current Densities) gives its
limits for 11 years at 105 C and no rule for another temperature, so the
limits are taken as 0.5 of its figures at 125 C, an assumed factor: by
Black's equation, with a current exponent of 2 and an activation energy of
0.9 eV, the current that lasts as long at 125 C is 0.50 of the one at 105 C
(0.58 with 0.7 eV).

The contacts set the ceiling. A contact carries 0.15 mA, and a column of
them at 0.34 um pitch, shared by the two fingers beside it, gives 0.17 to
0.23 mA/um depending on where the finger width falls between two contact
steps. An island whose one column would carry less than 0.2 mA/um per
finger, the input devices' optimum density raised by the bias reference at
the slow hot corner, takes a second column (or a third, for the cascode's
lifted drain at 1 um). Everything else is drawn for the current
the contacts carry: as many Via1 and Via2 columns as carry it, the stripe
wide enough for it (1 mA/um of Metal2 or Metal3 above 0.3 um), the
mirror's reference strap, gate bar and connectors on Metal1 at 0.5 mA/um,
and the buses for the sum of all fingers. The islands widen alike until
neighbouring stripes keep their spaces. The current leaves each island on
one layer because a Via1 or Via2 cut is 9 ohm (process specification,
section 2.14) against about 0.4 ohm per um of a 0.21 um Metal2 stripe
(88 mohm/sq), so a second stripe stacked over the first and joined to the
bus beside it would take only a small part of the current and could not be
counted. A bus may be as wide as LU.b allows between the strip and its
guard ring, about 14 um beside 8 um fingers, and a larger device is rated by
its buses. Every cell of the range then carries at least 0.2 mA/um up to
about 72 um of fingers (9 fingers of 8 um, 20 of 4 um, all 32 of 2 um); the
largest devices of the range fall short, which `tests/test_ratings.py` keeps
as listed misses, each with a `guardtile:miss:rating_*` row in
`signoff/pending` that gives its rating. A mirror rates its output current.

`tests/test_ratings.py` counts the contacts, vias and stripe widths of one
device of each kind in its drawing at every finger width from 1 to 8 um
where one more contact fits, rates it by hand from them and compares the
result with the generator's, which must name the contacts as the limit.

| cell | rating before (commit 408f441) | rating after (commit 8c7c8ec) | set by |
|---|---|---|---|
| `rfnmos_1x1` | 0.3 mA | 0.45 mA | three contacts of one finger |
| `rfnmos_4x2` | 0.6 mA | 1.8 mA | six contacts of two fingers |
| `rfnmos_16x2` | 2.4 mA | 7.2 mA | six contacts of two fingers |
| `rfnmos_8x4` | 1.2 mA | 6.6 mA | eleven contacts of two fingers |
| `rfnmos_3x1_dummies` | 0.45 mA | 0.675 mA | three contacts of two fingers |
| `cascode_1x2` | 0.6 mA | 0.6 mA | four contacts of the lifted drain of one finger |
| `cascode_2x2` | 0.6 mA | 1.2 mA | two columns of four contacts of the lifted drain of two fingers |
| `cascode_16x2` | 4.8 mA | 7.2 mA | six contacts of two fingers at the sources (the drains have two columns of four) |
| `mirror_n_1x1_w2` | 0.15 mA | 0.45 mA of output | six contacts of the middle source island |
| `mirror_n_1x4_w2` | 0.6 mA | 1.8 mA of output | six contacts of two output fingers |
| `mirror_n_2x4_w2` | 0.36 mA | 1.8 mA of output | six contacts of two output fingers |
| `mirror_p_1x2_w2` | 0.3 mA | 1.8 mA of output | six contacts of the one-finger output island |

The ratings before come from `make build` on commit 408f441 and those after
from `make build` on commit 8c7c8ec. The two 16-finger cells, figured at 27 C
on the extracted netlist before the change (commit 408f441) and after it
(commit 8c7c8ec), each by `signoff run signoff/cells.toml` (fT from the
`rfnmos_ft` row's bench, gain, k and Cfb from the `cascode_mag` bench at
24 GHz), at every point of the rows:

| point | fT before | fT after | k before | k after | gain before | gain after | Cfb before | Cfb after |
|---|---|---|---|---|---|---|---|---|
| TT, -40 C | 60.1 GHz | 63.2 GHz | 0.928 | 1.141 | 21.12 dB MSG | 18.97 dB MAG | 0.769 fF | 0.741 fF |
| TT, 27 C | 55.8 GHz | 58.7 GHz | 1.026 | 1.260 | 19.62 dB MAG | 17.67 dB MAG | 0.803 fF | 0.773 fF |
| TT, 125 C | 47.9 GHz | 50.4 GHz | 1.292 | 1.593 | 16.14 dB MAG | 15.00 dB MAG | 0.873 fF | 0.842 fF |
| SS, -40 C | 57.0 GHz | 59.9 GHz | 1.048 | 1.346 | 19.51 dB MAG | 17.46 dB MAG | 0.729 fF | 0.701 fF |
| SS, 27 C | 52.1 GHz | 54.8 GHz | 1.181 | 1.519 | 17.71 dB MAG | 16.17 dB MAG | 0.755 fF | 0.725 fF |
| SS, 125 C | 44.4 GHz | 46.7 GHz | 1.526 | 1.976 | 14.70 dB MAG | 13.48 dB MAG | 0.813 fF | 0.781 fF |
| FF, -40 C | 61.4 GHz | 64.5 GHz | 0.863 | 1.024 | 21.29 dB MSG | 20.48 dB MAG | 0.801 fF | 0.772 fF |
| FF, 27 C | 57.4 GHz | 60.4 GHz | 0.950 | 1.127 | 20.75 dB MSG | 18.72 dB MAG | 0.842 fF | 0.812 fF |
| FF, 125 C | 49.3 GHz | 51.9 GHz | 1.185 | 1.410 | 16.93 dB MAG | 15.87 dB MAG | 0.924 fF | 0.892 fF |

The terminal capacitances at TT and 27 C come from `benches/caps_rfnmos.sp`
and `benches/caps_cascode.sp`, each at its cell's fT or gain bias, as
-Im(Y) / omega at 1 GHz with one terminal driven and the others AC-grounded
(the gate's current read for Cgs and Cgd, the source's for Cds, the bulk's
for Cdb and Csb). The decks of commit 8c7c8ec were run by `signoff sim
signoff/cells.toml caps_rfnmos --corner tt` (and `caps_cascode`) on the
layout of commit 408f441 before and of commit 8c7c8ec after, on the
extracted netlist, with `--schematic` for the last column:

| figure | `rfnmos_16x2` before | after | schematic | `cascode_16x2` before | after | schematic |
|---|---|---|---|---|---|---|
| Cgs | 35.12 fF | 36.09 fF | 47.29 fF | 47.80 fF | 47.98 fF | 65.77 fF |
| Cgd | 13.59 fF | 13.77 fF | 18.91 fF | 0.824 fF | 0.787 fF | 0.828 fF |
| Cds | 11.68 fF | 13.32 fF | 4.05 fF | 5.97 fF | 6.77 fF | 0.13 fF |
| Cdb | 6.91 fF | 12.65 fF | 10.69 fF | 6.63 fF | 11.13 fF | 10.42 fF |
| Csb | 11.47 fF | 18.99 fF | 15.55 fF | 23.38 fF | 25.12 fF | 38.45 fF |

The added metal costs area and junction capacitance. The wider islands
nearly double the drain junction (Cdb of `rfnmos_16x2` rises by 5.7 fF, of
`cascode_16x2` by 4.5 fF) and add 7.5 fF of source junction to
`rfnmos_16x2`, and the buses, 7.2 um wide for 7.2 mA, make `rfnmos_16x2`
296 um2 against 107 um2 and `cascode_16x2` 401 um2 against 260 um2 (the
area figures of the same two runs). The gate's capacitances barely move and
fT rises by about 5%, because the `rfnmos` gate no longer runs under its
drain bus to the far row of heads. The cascode's gain falls by 0.8 to 2 dB,
and its k rises above 1 at every point. Both rows still hold with margin:
13.48 dB against 10 dB and 0.892 fF against 1.0 fF at their worst points.

### Guard ring

The guard ring leaves a box clear and closes around it: a ptap ring (Activ
under pSD) to the substrate, or an ntap ring (N+ Activ with 0.24 um of NWell
on both sides). It is contacted on every side under Metal1, and RING is
labelled on its left side. The finger devices draw their bulk ring with the
same function.

### MIM array and rppd string

The MIM array places its units on a grid at the least MIM spacing. One Metal5
sheet is the common bottom plate (MINUS), and one TopMetal1 sheet, joined to
every unit by its own Vmim array, is the common top plate (PLUS), so the
sheets themselves strap the array. MINUS is labelled on a Metal5 strip below
the array and clear of every MIM, because Magic reads a Metal5 label over a
MIM plate as the top plate's.

The rppd string puts its segments side by side, each a straight PolyRes body
between two contacted GatPoly heads, and joins them in series by Metal1
straps at alternate ends. SalBlock covers the bodies, and pSD and EXTBlock
cover the whole string, so Magic and the kit's LVS deck both read every
segment as one rppd with the drawn w and l and no bend. The string's
substrate is node 0 of its subcircuit, which is where the extraction ties a
substrate that has no tap.

### Shield line

`shield_line` is a straight lead on `layer` (TopMetal2 by default) over a
plate on a lower metal (Metal1 by default) that is tied to GND. A and B are
labelled at the two ends of the line and GND on the plate. The plate reaches
three line heights past each edge of the line, so nearly all of the fringe
field ends on it. TopMetal2 lies 9.73 um above Metal1, so a 10 um line gets a
plate 68.4 um wide. A plate wider and longer than 30 um carries rows of slits
in its margins (SG13G2 layout rules, 7.3), while the strip under the line
stays whole.

Extraction gives a wire R and C only, so the inductance of the line is
carried by its model view. This is a lumped ladder of pi sections, each at
most a twentieth of a wavelength at 60 GHz (123 um on TopMetal2), written to
`build/model/CELL.spice` beside the LVS view. The capacitance per length is
the parallel-plate term plus the fringe term of van der Meijs and Fokkema's
line-over-plane expression. The inductance per length follows from the TEM
relation L' C'0 = mu0 eps0, where C'0 is the same capacitance in vacuum.
`guardtile/stack.py` reads the height, the permittivity and the sheet
resistance from the kit's interconnect file at run time. The resistance is
the DC value, with no skin effect and no temperature coefficient.

| lead | R | L | C | sections |
|---|---|---|---|---|
| 50 x 10 um, TopMetal2 over Metal1 | 0.055 ohm | 18.193 pH | 6.269 fF | 1 |
| 200 x 5 um, TopMetal2 over Metal1 | 0.44 ohm | 90.734 pH | 20.111 fF | 2 |
| 100 x 4 um, TopMetal1 over Metal1 | 0.45 ohm | 38.517 pH | 11.844 fF | 1 |
| 40 x 2 um, Metal5 over Metal1 | 1.76 ohm | 19.08 pH | 3.826 fF | 1 |

The figures are those that `shield_line()` puts in `cell.params`, at the
precision it rounds them to, and `tests/test_shield_line.py` compares every
row of this table and the next with the code, as in the CI run of commit
6d02b93. For every lead the inductance
per length lies within 1% of Hammerstad and Jensen's microstrip expressions
("Accurate Models for Microstrip Computer-Aided Design"), for example 0.364
against 0.362 pH/um for the 50 x 10 um lead, and the test holds it to 1%.
The design review's estimate of about 25 pH for that lead is the partial
inductance of the bare bar, 26 pH by Grover's formula. Over the shield the
return current in the plate takes about 9 pH off, which leaves 17 pH by
Grover's filaments and 18.2 pH by the line formula.

The capacitance per length is less certain, because the model embeds the line
in the oxide, while the kit's interconnect file puts 1.5 um of oxide and
0.4 um of nitride over TopMetal2 and air above them. Two closed forms bound
it: a line embedded in the oxide (Sakurai and Tamaru, "Simple Formulas for
Two- and Three-Dimensional Capacitances") and a microstrip with air above
(Hammerstad and Jensen, C' = sqrt(eps_eff) / (c Z0)).

| lead | model | embedded line | microstrip | model / microstrip |
|---|---|---|---|---|
| 50 x 10 um, TopMetal2 over Metal1 | 125.4 aF/um | 121.2 aF/um | 85.2 aF/um | 1.47 |
| 200 x 5 um, TopMetal2 over Metal1 | 100.6 aF/um | 99.7 aF/um | 64.1 aF/um | 1.57 |
| 100 x 4 um, TopMetal1 over Metal1 | 118.4 aF/um | 117.1 aF/um | 77.8 aF/um | 1.52 |
| 40 x 2 um, Metal5 over Metal1 | 95.6 aF/um | 88.6 aF/um | 63.2 aF/um | 1.51 |

The model follows the embedded form, within 10% of it for every lead (8% for
the Metal5 line, whose thickness over height of 0.14 lies below the 0.3 from
which Sakurai and Tamaru state their expression within 6%), and lies 1.47 to
1.57 times above the microstrip. The truth lies between the two, so the
50 x 10 um lead's capacitance lies between 4.26 and 6.27 fF, both inside the
3.8 to 8.8 fF band of the `shield_line_c` row. Magic's extraction of the drawn
line in a test cell, which comes with the next repair, sets the sign-off
figure, and the row stays open under a `tool:` row until then.

### Spiral

`spiral` is a symmetric octagon on TopMetal2 of `turns` turns of width `w` at
space `s` around an opening `d` across (the inner diameter, across flats).
Every turn is split at the top and the bottom, and crossovers swap the halves
of neighbouring turns, the first pair at the top, the next at the bottom and
so on, so LA and LB both leave the outer turn at the bottom, `s` apart. At each
crossover one path stays on TopMetal2 and the other passes under it on
TopMetal1, landing on w x w squares of TopVia2 at both ends. The 45 degree
edges are offset by whole 10 nm steps (w times root 2, rounded up), so every
vertex lies on the 5 nm grid, a diagonal is at most 7.1 nm wider than `w`, and
no TopMetal2 corner is sharper than 90 degrees. Two leads of width `w` run
`lead` um down from the outer turn to the ports. The IND marker and the
no-fill layers of every level from Activ to TopMetal2 cover the spiral and
10 um around it, IND pins carry LA and LB where the leads cross the marker's
edge, and the text `inductor2` lies in the middle. A ptap ring 2 um outside the
marker ties the substrate and carries SUB. The subcircuit holds one instance:

```
Xind LA LB SUB inductor2 w=6u s=2u d=60u nr_r=3 lead=20u
```

`w`, `s` and `d` are multiples of 0.01 um, so the spiral stays symmetric about
its axis on the 5 nm grid. Besides the ranges above, the spiral refuses,
before anything is written, leads wider than 5 um that run more than 50 um
side by side outside the marker closer than TM2.bR allows, and a missing or
unreadable interconnect file. The least opening depends on w, s and the
turns (58.3 um for w = 6 um, s = 2 um and two or more turns), and its message
gives it.

The kit's KLayout LVS deck counts the turns as the TopMetal2 pieces inside the
marker and derives d from the outer extent with that count, which this form
serves, since its TopMetal2 pieces equal its turns. `tests/test_spiral.py`
runs the deck's extraction on every spiral of the set and reads w, s, d and
nr_r back to 1 nm, among them a two-turn and a three-turn spiral with the same
104 um outline. The deck leaves the metal inside the marker out of its
connectivity, so the own check `spiral_path` below traces it instead.

The kit has no inductor model, so `models/inductor2.spice` holds ours, a pi
model written as `.param` formulas of w, s, d, nr_r and lead, and
`[spice] include` in both configurations hands it to every simulation.
`python3 -m guardtile.spiral` writes it from the same formulas as the Python
model `PiModel` in `guardtile/spiral.py`, with the stack read from the kit's
interconnect file. Its series branch is:

- the inductance of the winding from the current-sheet expression for an
  octagon ("Simple Accurate Expressions for Planar Spiral Inductances",
  Mohan, del Mar Hershenson, Boyd and Lee, section II-C), with d_avg and the
  fill ratio of the drawn turns;
- the inductance of the two leads as a loop, each lead's partial
  self-inductance by Grover's bar formula less their mutual inductance, from
  the drawn length, width and pitch (a pair 50 um long and 10 um wide adds
  25.0 pH);
- the resistance of each metal from its sheet resistance (TopMetal2
  0.011 ohm/sq over 3 um, TopMetal1 0.018 ohm/sq over 2 um), with the skin
  effect of a slab fed from one face, Z = R_dc u coth u with u = (1 + j) t /
  delta, and the TopVia2 cuts at 1.1 ohm each. The skin depth equals the
  thickness of TopMetal2 at 0.93 GHz, so the resistance rises about fourfold
  from DC to 24 GHz;
- for each metal, an R-L ladder of four sections fitted once to u coth u from
  0.25 to 100 times that frequency, which covers 1 to 60 GHz from -40 to
  125 C. It follows the formula within 0.17% in resistance and internal
  inductance, so the loss at 3 GHz, where the bond wire resonates, is the
  loss at 3 GHz and not the one at 24 GHz.

Every resistor carries aluminium's temperature coefficient, 0.00353 per K,
which the kit gives for its parasitic metal resistor (`Rparasitic` in its
ngspice library). The ladder's inductors scale with the DC resistance at
27 C, so the skin-effect resistance rises as the square root of the
resistivity: from 27 to 125 C by 1.346 at DC and about 1.16 at 24 GHz. Between
LA and LB sits the overlap capacitance of the crossovers (w by w through the
2.8 um from TopMetal1 to TopMetal2). At each port sits half the oxide
capacitance of the winding and its own lead over the 11.63 um to the
substrate, the winding taken as one plate with its fringe (van der Meijs and
Fokkema's line expression), in series with a substrate branch. That branch
is the spreading resistance of a disc of the spiral's footprint on a half
space, rho / 4a, and the capacitance with the same geometry. The kit gives no
substrate resistivity, so 50 ohm cm is an assumption, and the branch keeps
its 27 C value at every temperature. No field solver is
installed, so Q is the model's and an assumption.

| cell | outer | L (leads) | R_dc | R at 24 GHz, 27 / 125 C | Q at 24 GHz, 27 / 125 C | C_ox |
|---|---|---|---|---|---|---|
| `spiral_1t_w10_s2_d50` | 70 um | 114.32 pH (8.4 pH) | 0.2605 ohm | 1.32 / 1.54 ohm | 14.02 / 12.22 | 28.2 fF |
| `spiral_2t_w6_s2_d76` | 104 um | 660.98 pH (9.0 pH) | 1.4378 ohm | 6.23 / 7.27 ohm | 16.97 / 14.67 | 42.1 fF |
| `spiral_3t_w6_s2_d60` | 104 um | 1079.64 pH (9.0 pH) | 2.1134 ohm | 8.58 / 10.04 ohm | 19.93 / 17.15 | 45.2 fF |
| `spiral_4t_w4_s2p5_d70` | 117 um | 2243.96 pH (9.6 pH) | 5.2735 ohm | 19.75 / 23.22 ohm | 18.05 / 15.48 | 48.9 fF |

L is the external inductance with the leads of 20 um; the internal
inductance of the skin model adds 5 to 8% at 24 GHz. L, R_dc and Q are what
`spiral()` puts in `cell.params`, at the precision it rounds them to, and the
rest is what `PiModel` gives. `tests/test_spiral.py` formats every row from
the code and compares it with this table, as in the CI run of commit 6d02b93.

`tests/test_spiral_model.py` checks the model three ways at three geometries
(1, 3 and 4 turns) and at 27 and 125 C. A sympy evaluation of the `.param`
lines of the committed library must match the Python model to 1e-9, and an
ngspice run of the library must match its two-port Y-parameters within 0.5%
at 1, 3, 24 and 60 GHz. The ladder must follow the skin formula within 1% in
resistance and 0.5% in inductance at the same frequencies. The current-sheet
inductance lies within 6% of the modified Wheeler expression of the same
paper, the leads add within 15% of a two-wire line between 20 and 60 um, and
ngspice's series resistance rises from 27 to 125 C by the square root of
1.346 within 2% at 24 GHz. A fresh fit of the ladder must agree with the
committed one, and the committed library must be what the generator writes
now, which `signoff`'s `[[rebuilt]]` check also compares with the copy that
`make build` writes.

These checks hold the library to the Python model, but both carry the same
formulas, so a wrong formula in both would pass them. `tests/test_spiral_hand.py`
therefore works the loss and the capacitance out by hand, from the drawing
and the kit's stack, with none of the model's formulas. The hand values
below are those typed into its tests, and the model's column comes from
`PiModel` and, for the 100 MHz row, from ngspice on the library, both on
commit 6d02b93:

| figure | hand value | model | tolerance |
|---|---|---|---|
| R_dc of `spiral_3t_w6_s2_d60`, 27 / 125 C | 2.114 / 2.845 ohm | 2.113 / 2.845 ohm | 3% |
| R at 24 GHz, 27 / 125 C | 8.58 / 10.04 ohm | 8.58 / 10.04 ohm | 5% |
| Q at 24 GHz, 27 / 125 C | 19.92 / 17.14 | 19.93 / 17.15 | 5% |
| C_ox at each port, Im(Y11 + Y21) / omega at 100 MHz | 23.3 fF | 22.5 fF | 10% |

- R_dc takes each metal's length from its drawn area over w (835.8 um of
  TopMetal2 and, between the landings, 30.9 um of TopMetal1) times its sheet
  resistance, and adds four landings of nine TopVia2 cuts at 1.1 ohm each in
  series, with aluminium's 0.00353 per K.
- R at 24 GHz carries each metal's current in one skin depth of aluminium
  (0.59 um at 27 C, 0.68 um at 125 C) on one face, R = rho l / (w delta). Q
  adds to the model's external inductance the internal reactance, which for a
  good conductor equals its skin resistance.
- C_ox for every spiral of the set must lie within the bounds that Sakurai and
  Tamaru's line-over-plane expression ("Simple Formulas for Two- and
  Three-Dimensional Capacitances") gives for the winding, taken along its
  mean perimeter as the metal alone (lower) and as the band with its gaps
  filled (upper), plus the two leads, each bound widened by 6%. The gaps are
  a fifth of the 11.63 um height, so the field below sees the band nearly
  whole, and the expression is stated within 6% over its range, which the
  thickness over height of 0.26 leaves just outside. The model's 28.2 to
  48.9 fF lie at 1.04 to 1.07 times the lower bound and 0.90 to 1.04 times
  the upper one.
- The crossing capacitance is the drawn overlap of each underpass with the
  TopMetal2 path, w by w within 1%, through 2.8 um of oxide, within 3%.
- The substrate branch is the stated rho / 4a for a disc of the winding's drawn
  footprint, within 2%.
- Im(Y11 + Y21) / omega of the library in ngspice at 100 MHz, where the
  substrate branch (4.7 kohm at each port) is small beside the oxide's
  70 kohm, is the oxide capacitance at one port, 0.99 of C_ox / 2. It is held within 10% of half the upper
  bound above, at both ports. At 1 GHz the substrate branch already lowers it
  to about 0.67 of C_ox / 2, so that frequency cannot judge the split.

Two deliberate test bugs under `tests/faults/`, applied one at a time to a
copy of the repository by `tests/test_spiral_faults.py`, show that these
checks can fail: halving the skin-effect corner frequency in the model and its
ladder, which raises R at 24 GHz by about root 2, fails the 24 GHz resistance
test, and putting the whole oxide capacitance on each port fails the 100 MHz
test, while the model and the library still agree with each other in both.
The unpatched copy passes.

### Test cells and the extraction route

Magic, which `signoff` extracts with, has no inductor device and reads a
spiral as a wire from LA to LB, so a cell that holds a spiral takes its
extracted netlist from the project's own route, `python3 -m guardtile.pex`,
which `make build` runs and `signoff/cells.toml` names as each such cell's
`extracted`. The route measures every spiral cell from its winding (nr_r and
d as the kit's deck reads them, w and s where the marker's centre line
crosses the rings, the lead from the leads below the marker), removes the
winding inside the IND marker from a copy of the layout, flattens every
other subcell, and has Magic extract resistance and capacitance with each
spiral cell as a primitive device, by `signoff`'s own commands for an "rc"
netlist. Each spiral's call is then renamed `inductor2` with w, s, d, nr_r
and lead. The winding, its leads and their oxide capacitance stay in the
model alone. Every kit MOSFET is written with `pre_layout=0` and the
`rfmode` of its schematic device, as `signoff` writes them, and an
extraction whose fingers cannot be matched to the schematic's is refused.

The model assumes one width for every ring, underpass and lead and a full
TopVia2 array on every landing, and neither the kit's deck nor `spiral_path`
sees a thin ring or a missing cut. The route therefore refuses a spiral
whose rings differ in width or space, whose leads differ from the winding,
whose metal inside the marker is narrower than w anywhere, or whose landing
holds fewer cuts than the model assumes, naming the cell, the landing and
both counts. A refused spiral fails `make build`, so `signoff` finds no
extracted netlist for its cell. `doc/spiral.md` gives the route, what it
refuses, the capacitance it keeps on each net, why klayout-pex was not kept,
and the Q that the model assumes.

`guardtile/testcells.py` draws the test cell `spiral_gate`: a spiral whose
lead LB drops through a via stack (`guardtile/primitives/via_stack.py`,
every metal from Metal2 to TopMetal2 over the lead's foot) to a Metal2 line
onto the gate of an 8 x 4 um `rfnmos` below, as L_G feeds M1. LA is the port
IN, and a Metal1 strap joins the spiral's substrate ring to the device's
bulk ring as VSS. The set holds one test cell for each of the four spirals,
and `signoff` judges their DRC, LVS (by the kit's KLayout deck, which knows
`inductor2`) and the route's netlists.

## Tools

The project needs these tools on PATH: `signoff`, ngspice 45, Magic, Netgen
and KLayout, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, the
extraction and our benches over the corners, and judges every row of a
configuration. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has failed only on rows that stand in
`signoff/pending`, which lists every part of the specification not yet built
or met, every test case that the design does not meet yet (its rows begin
with `guardtile:miss:`), and every place where `signoff` cannot serve the
design (its rows begin with `tool:`).

| configuration | contents | verdict now |
|---|---|---|
| `signoff/cells.toml` | the cells of `guardtile/cellset.py` other than the bare spirals, which are judged in their test cells, with their own rows, the guard ring faults, and the spiral model compared with its generator | OPEN, on `tool:` rows only |
| `signoff/lna24.toml` | the LNA's locked specification, with no schematic or layout yet | OPEN |

The cell set is not signed off, because `signoff` cannot judge two of its
primitives whole. Its LVS refuses a schematic that holds no device ("the
schematic holds no device"), which a guard ring and a shield line never hold,
and it will not extract a cell whose two ports are one net ("the ports A and B
are shorted"), which a line with a port at each end always is. The kit's
`ptap1` and `ntap1` count as wires there. A metal resistor marker would give a
line a device, but Magic's tech file extracts it as an ideal resistor, which
`signoff` fails, so that route was not tried. Every guard ring and shield line
of the set passes DRC, and the guard rings pass extraction. Until `signoff`
can serve them, `tests/test_guard_ring.py` holds every ring of the set as one
closed piece of Activ and of Metal1, contacted on every side with RING
labelled on it, and `tests/test_shield_line.py` traces A, B and GND through
the drawn metal stack of every shield line of the set. The `tool:` rows in
`signoff/pending` name each item.

## Results

The rows of `signoff/cells.toml` are measured by our benches on the
extracted cells at TT, SS and FF, 1.2 V, and -40, 27 and 125 C. Passives
follow the transistors as in the LNA's specification, so SS takes the kit's
wcs resistors and capacitors and FF its bcs ones. The worst points below come
from `signoff run signoff/cells.toml` on commit 8c7c8ec for the finger
devices and the spirals, and on commit d219a95 for the passives and the
ring, whose cells have not changed since.

| row | bench | worst point | limit |
|---|---|---|---|
| `rfnmos_ft` | fT from \|h21\| at 10 GHz, 16 x 2 um at 0.15 mA/um and 0.6 V | 46.7 GHz at SS, 125 C | at least 30 GHz |
| `cascode_mag` | gain at 24 GHz, 16 x 2 um cascode at 3.5 mA, G2 at VDD | 13.48 dB at SS, 125 C (k = 1.98, available gain) | at least 10 dB |
| `cascode_cfb` | feedback capacitance -Im(Y12) / (2 pi f) at 24 GHz, same bench | 0.892 fF at FF, 125 C (0.701 fF at SS, -40 C) | at most 1.0 fF |
| `mirror_ratio` | IOUT / IREF of the 1:4 nMOS mirror of 2 um fingers, 0.2 mA into IREF, IOUT at the voltage of IREF | 4.0014 at SS, -40 C (4.0001 at FF, 125 C) | 3.96 to 4.04 |
| `cmim_c` | capacitance from Im(Y) at 10 MHz, 4 x 4 units of 10 x 10 um | 2.678 pF at SS, 125 C (2.196 pF at FF, -40 C) | 2.135 to 2.717 pF |
| `rppd_r` | DC resistance, six segments of 0.5 x 10 um | 28.12 kohm at FF, -40 C (35.05 kohm at SS, 125 C) | 20 to 100 kohm |
| `guard_ring_c` | capacitance of the ntap ring around a 40 x 20 um box to the substrate as extracted, which is the Metal1 fringe alone and leaves out the NWell junction that Magic does not extract | 8.65 fF at every corner | at most 10 fF |
| `shield_line_c` | capacitance at 1 MHz of the 50 x 10 um line to its shield | no value: the cell cannot be extracted | 3.8 to 8.8 fF |
| `spiral_l` | inductance at 24 GHz from -1/Y12 between IN and G of the three-turn spiral's test cell | 1.172 nH at 125 C (1.156 nH at -40 C) | 1.126 to 1.196 nH |
| `spiral_q` | Im / Re of the same -1/Y12 | 16.70 at 125 C (22.25 at -40 C) | at least 15 |

The two bias rows, which hold each bench of `rfnmos_ft` and `cascode_mag` at
its current, are met within 0.01%. The gain bench gives the stability factor
k beside each gain: where k is at least 1 the figure is the maximum available
gain (MAG), and where k is under 1 it is the maximum stable gain (MSG). Since
the ratings repair the extracted core has k above 1 at every point (the
nine points are in the ratings table of Finger devices), so a stand-in with
strong feedback (`tests/cases/mag/cascode_16x2_feedback.spice`) keeps the
MSG branch of the bench compared. The feedback capacitance is mostly the
devices' own: the gate-to-drain capacitance of the input fingers, across a
cascode whose gm ro at 0.13 um is finite. The layout's own share between D
and G1 is 0.241 fF (commit 8c7c8ec), but the devices add 0.53 fF in the
extracted netlist and 0.70 fF in the schematic at TT and 27 C
(`test_feedback_capacitance_of_the_cascode` on commit ca64db9), so the whole
figure cannot reach the 0.3 fF that the cascode repair first asked for; the
row is set at 1.0 fF with that reason, and
`test_whole_feedback_capacitance_within_0p3_ff` in `tests/test_crosscheck.py`
stays as a listed miss (an expected failure, printed by every pytest run,
with the row `guardtile:miss:whole_feedback_capacitance` in
`signoff/pending`).

Each bench that drives a finger cell states the current it drives once, as
`.param` or `.csparam load_xdut_ma = N` in mA, and runs at that number. The
mirror bench states its output current and feeds a quarter of it into IREF.
A rated device inside the driven cell is stated by its instance path, the
names in lower case joined by underscores, so the `rfnmos_8x4` that a spiral
test cell holds as `Xdev` is stated as `load_xdut_xdev_ma`, and a device `Xin`
inside `Xcore` of the cell would be `load_xdut_xcore_xin_ma`. The spiral bench
holds its device off and feeds the drain from a current source of the stated
0 mA. `python3 -m guardtile.loads signoff/cells.toml`, which `make rules`
runs, walks the subcircuits in the netlist of each driven cell, compares each
stated current with the rating that heads the device's subcircuit and fails
on an overload (the worst first), on a rated device at any depth whose
current is not stated, on a deck, netlist, rating or statement that is
missing or garbled, and on a command bench whose cell is rated or holds a
rated device. On commit 3490bfe every bench is within its cell's rating: the
fT bench holds `rfnmos_16x2` at 4.8 mA of 7.2 mA, the gain bench
`cascode_16x2` at 3.5 mA of 7.2 mA, the mirror bench `mirror_n_1x4_w2` at
0.8 mA of 1.8 mA and the spiral bench the `rfnmos_8x4` of its test cell at
0 mA of 6.6 mA.

Magic extracts no resistance for a ring that holds no device. A ptap ring is
the substrate node itself, and an ntap ring carries one capacitor to the
substrate, the Metal1 fringe of its edges (Magic has no capacitance for the
NWell junction). That capacitance is the only figure that the extracted
netlist holds of a guard ring, so `guard_ring_c` reports it through a command
(`benches/ring_c.py`) that reads the netlist.

Each figure is compared at TT and 27 C with a hand calculation or a second
simulation in pytest.

| row | compared with | test |
|---|---|---|
| `rfnmos_ft` | h21 and gm / Cgg from Y-parameters of two AC runs | `tests/test_crosscheck.py` |
| `cascode_mag` | scikit-rf's maximum available or stable gain from the same Y-parameters | `tests/test_crosscheck.py` |
| `cascode_cfb` | the sum of the extracted capacitors between D and G1 plus -Im(Y12) of the same netlist with those capacitors removed, from a second AC run, within 5%, on the extracted cell (0.803 against 0.803 fF at TT and 27 C on commit ca64db9, 0.1% apart; the swapped port gives 56 fF) and the schematic (0.701 fF both) | `tests/test_crosscheck.py` |
| `mirror_ratio` | nf_out / nf_ref within 1%, on the extracted netlist and the schematic, for this mirror and a 1:2 pMOS mirror | `tests/test_hand_values.py` |
| terminal capacitances (`caps_rfnmos`, `caps_cascode`, no row) | each deck on a stand-in of known capacitors and one-way couplings into the terminal it must not read, within 1%, with Cgs and Cgd unequal so a swap fails | `tests/test_caps_bench.py` |
| `cmim_c` | 16 units of 1.5 fF/um2 and 40 aF/um from the kit's `cap_cmim` card (2.426 pF), plus at most 14 fF of TopMetal1 over Metal5 outside the plates from the interconnect file; the extracted array gives 2.437 pF | `tests/test_passive_benches.py` |
| `rppd_r` | 260 ohm/sq over the card's widened width, 35 ohm um at each end of a segment, one 15 ohm contact at each head and the straps (31.49 kohm); the extracted string gives 31.38 kohm | `tests/test_passive_benches.py` |
| `guard_ring_c` | the Metal1 fringe of the ring's 246 um of edges, 38 aF/um from the interconnect file, within 20% | `tests/test_hand_values.py` |
| `shield_line_c` | no extracted value; the model view's inductance per length is compared with Hammerstad and Jensen's line | `tests/test_shield_line.py` |
| `spiral_l`, `spiral_q` | -1/Y12 of `PiModel` at 24 GHz, which shares no code with ngspice, within 1% and 2% on the route's netlist (1.163 nH and 19.41 against 1.161 nH and 19.43) | `tests/test_pex.py` |

`signoff/lna24.limits.toml` and `signoff/pending` are copies of the locked
specification. The limits copy is never edited, and rows leave the pending
list only when their part is signed off.

## Own checks

Three checks of our own judge what `signoff` does not. Each reads a GDS and
its top cell, `rings` and `latchup` also the cell's netlist, prints one line
for each violation with its place in um, and ends with a line that gives the
verdict.

```
python3 -m guardtile.rules.rings GDS TOP --netlist SPICE [--device PATTERN ...] [--net VSS]
python3 -m guardtile.rules.latchup GDS TOP --netlist SPICE
python3 -m guardtile.rules.spiral_path GDS TOP
```

| check | what fails it |
|---|---|
| `rings` | a judged device outside the hole of every closed ptap ring (Activ with pSD, outside NWell, with a contact) whose net carries a label of `--net` |
| `latchup` | any part of an N+ area outside NWell, channels included, farther than 20 um from a contacted substrate tie (SG13G2 layout rules, 7.2, LU.b) |
| `spiral_path` | a spiral whose TopMetal2, TopVia2 and TopMetal1 inside the IND marker are not exactly one path from LA to LB through every turn |

`rings` judges the instances of the subcells whose names match a `--device`
glob (for the LNA, its cascode and mirror cells), or, with no pattern, every
nMOS channel of the flattened top cell. A pattern that matches no subcell is an
error. The ring's net is traced with KLayout's LayoutToNetlist from the ptap
through contacts and every metal and via, and it carries the labels found on
each metal's drawing, pin and text layers.

A layout drawn on another layer map shows `rings` and `latchup` nothing to
judge, so each reads which kit devices the cell's netlist instantiates and
cannot judge a layout that lacks a layer such a device is drawn on: Activ
and GatPoly for `sg13_lv_nmos`, NWell as well for `sg13_lv_pmos`, MIM for
`cap_cmim`, PolyRes for `rppd` and IND for `inductor2`. Where the netlist
holds an nMOS, `rings` without `--device` also refuses a layout with no nMOS
channel, and `latchup` one with no N+ area. The netlist is read as guardtile
writes it, subcircuits and X lines only, and must hold the top cell's
subcircuit. A missing file, a line of any other kind, a subcircuit without
its `.ends`, or an X line that calls neither a kit device nor a subcircuit of
the file cannot be judged either, and the message names the file and the
line. A netlist without devices, such as a guard ring's or a shield line's,
leaves both checks as they were. `tests/test_rules.py` holds an `rfnmos`
with its Activ moved to another layer and a pMOS mirror with its NWell
removed, each with its own netlist, to CANNOT JUDGE.

The kit's DRC deck, which `signoff` runs, has LU.b too, but it passes an N+
area when any part of it lies within 20 um of a tie. A 60 um N+ strip with a
tie 1 um from one end passed it with no marker, so `latchup` stands in and
asks it of every part (the `tool:` row `guardtile:tool:lu_b`). It grows the
ties by a Minkowski sum with a 64-sided polygon just inside the limit, so
every part past the limit is left over, and finds the farthest point of each
leftover piece by a branch and bound search on exact distances to the tie
edges. Distances are resolved to 1 nm, and a part more than 0.5 nm past the
limit fails. The last line gives the worst piece. The spacing rules beside
wide metal (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are in the same deck and run
in every `signoff` DRC, so they have no check of ours.

The kit's LVS deck leaves TopMetal1 and TopMetal2 inside the IND marker out
of its connectivity and reads the spiral as a device from w, s, d and nr_r,
so a crossover that lacks its TopVia2, a stray TopVia2 that shorts two turns
or a TopMetal2 bridge across the gap between turns passes DRC, LVS and every
simulation. `spiral_path` judges every IND marker that holds the text
`inductor2`. It merges the TopMetal2 and the TopMetal1 inside the marker into
pieces, groups the TopVia2 cuts by the patch of TopMetal1 under TopMetal2
that they sit in, and joins the pieces through the groups. The graph must be
one chain from the piece under the IND pin LA to the piece under LB that
alternates TopMetal2 and TopMetal1, with no loop, branch, stray piece or
piece with a hole, and its TopMetal2 pieces must equal the turns that the rays
from the marker's centre to its left and right edges cross. Each violation
line starts with its kind (`open`, `loop`, `hole`, `branch`, `stray`,
`short`, `via`, `pin`, `order` or `turns`). A TopVia1 on TopMetal1 inside the
marker fails too, since a short through Metal5 would escape both the deck and
the trace. `tests/cases/spiral_path_cases.py` draws its test layouts from the
three-turn spiral into pytest's folder: a landing without its cuts (open), a
stray cut where an underpass passes under the other path (loop), bridges
between two turns that close a loop inside one piece and that merge two
pieces, TopMetal2 across the two leads inside the marker, a TopMetal1 piece
hanging off the path, a lone cut, a floating piece, a TopVia1, a missing pin
and a missing `inductor2` text, beside a correct two-turn and three-turn
spiral, a garbled GDS and a missing file.

| exit code | meaning |
|---|---|
| 0 | pass, also for a cell with nothing to judge, which the verdict line says |
| 1 | at least one violation, including devices or N+ in a cell with no tie at all |
| 2 | cannot judge: a missing or garbled GDS or netlist, a missing top cell, a layout without a layer of the netlist's devices, or no label of the tie net |
| 3 | the check crashed |

`make rules`, which `make test` runs after the build, judges every cell of
`guardtile/cellset.py` in `build/gds`, with its netlist in `build/netlist`,
with `rings` and `latchup`, `rings` with
`--net B` because every device primitive labels its own ring B, and every
spiral of the set with `spiral_path` as well. The spirals' test cells are
judged by `rings` with `--net VSS`, the net of their rings, and by all three
checks. It prints one line for each cell
and check and fails when any check fails or a GDS is missing. On commit
d219a95 `rings` and `latchup` took 0.10 s over the 28 cells, and 0.01 s on
the slowest cell (`cascode_16x2`). `make bench` times them on the largest
cascode of the range, 32 pairs of 8 um fingers (`rules_cascode_32x8_s`).
`make rules` then runs the bench current check `python3 -m guardtile.loads
signoff/cells.toml` (see Results), which holds every rated device at any
depth of a bench's cell to the current that the bench states, and exits 0 to
pass, 1 on an overload, 2 when it cannot judge and 3 when it crashes.

## Faults

Two faults of the specification are planted in `signoff/cells.toml` now,
each a deliberate test bug under `tests/faults/` that `signoff` applies to a
copy of the project.

| fault | patch | must fail |
|---|---|---|
| `cut_ring_space` | the bulk ring of every finger device moves to 0.1 um from what it guards | `drc` (M1.b) |
| `deleted_ring` | every finger device loses its bulk ring and labels B on a bare Metal1 pad | `make rules`, which prints the unguarded devices |

## Layout of the repository

| path | contents |
|---|---|
| `guardtile/tech.py` | SG13G2 layers, grid and rule values, each with its section of the SG13G2 layout rules |
| `guardtile/cell.py` | the `Cell` that every primitive returns |
| `guardtile/stack.py` | the metal and dielectric stack, read from the kit's interconnect file |
| `guardtile/netlist.py` | subcircuits and instances written as SPICE |
| `guardtile/tiler.py` | fingers on a shared strip, rows and columns |
| `guardtile/primitives/` | one module for each primitive |
| `guardtile/extracted.py` | reads the netlists that `signoff extract` and `guardtile.pex` write |
| `guardtile/testcells.py` | test cells that place primitives together, as the LNA joins them |
| `guardtile/pex.py` | the project's extraction route for cells that hold spirals |
| `guardtile/cellset.py` | the cells that `make` builds |
| `guardtile/spiral.py` | the spiral's geometry, its pi model and the writer of `models/inductor2.spice` |
| `guardtile/rules/` | the own checks `rings`, `latchup` and `spiral_path`, and the driver that `make rules` runs |
| `guardtile/loads.py` | the check that holds every bench's current to the rating of each finger device at any depth of the cell it drives |
| `models/inductor2.spice` | the spiral model, written by `python3 -m guardtile.spiral` and committed; `make build` writes it again to `build/model/` for `[[rebuilt]]` |
| `benches/` | ngspice decks and commands that `signoff` runs on the extracted cells |
| `signoff/` | configurations, the locked limits copy and the pending list |
| `tests/` | pytest suites, the layouts and stack files that they read in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the spiral note and the CI stage times |

`make bench` times the generators on one core: the largest cascode of the
range, a three-turn spiral and the whole cell set, drawn and written to GDS
and SPICE, `rings` and `latchup` on the cascode, and the extraction route on
the three-turn spiral's test cell. A three-turn spiral (w = 6 um, s = 2 um,
d = 60 um) takes 0.051 s, against a goal of 1 s (`make bench` on commit
e659d35), and the route 5.27 s on its test cell, against a goal of
2 minutes (`make bench` on commit 559cca9). The largest cascode of the
range is drawn in 0.054 s and judged by `rings` and `latchup` in 0.053 s,
against goals of 1 s and 10 s (`make bench` on commit 8c7c8ec).
