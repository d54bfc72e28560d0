Design review
=============

The design is ``lna24``, a 24 GHz inductively degenerated cascode LNA on IHP
SG13G2, built from the guardtile primitives (``rfnmos``, ``cascode``,
``mirror``, ``cmim_array``, ``rppd_string``, ``guard_ring``, ``shield_line``
and ``spiral``). Each primitive writes its layout and its SPICE subcircuit from
one set of parameters, and ``signoff`` judges the LNA against the
specification on the extracted netlist.

Findings
--------

The table has one row for each failing case found against the plan in the
architecture. Figures in rows R1 to R11 are hand estimates from the kit's
model and interconnect files and from quick ideal-inductor simulations, not
results of the finished design. Rows C1 to C5 come from a second review of the
plan against the specification. Their figures are estimates as well. Only C2
has been run so far, on the cascode core alone, because the others concern
parts that are not built yet. Rows S1 to S10 were found while building the
primitives. Rows X1 to X5 come from reviews of the spiral's extraction route
and the bench current check, which tried each failing case on a copy of the
project.

Status is given as of step 3b in the architecture's section Order of work
and the ratings, hand-value and extraction-route repairs that followed it. A
row is covered
when its test runs in CI now. An open row names the step that
brings its test, and for C1 to C5 also the part that carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - A reference set by an rppd from VDD has only about 0.3 V across R_REF
       at SS and 1.2 V. At 1.08 V the bias current falls to 60 to 75% and
       M1's drain drops from about 0.26 V to 0.15 to 0.17 V. S21 at SS and
       125 C loses 0.4 to 1.9 dB, and only about 87% of samples meet the
       specification's S21 limit where the Monte Carlo row needs 36 of 40 at
       each temperature.
     - high
     - The bias comes from a self-biased reference with a start-up branch,
       which does not follow VDD to first order. The sizing script treats SS,
       125 C and 1.08 V as a binding case and keeps M1 50 mV above its
       saturation voltage there, with a wider M2 finger where needed.
     - ``signoff sim signoff/lna24.toml sp --schematic --corner ss_1v08
       --at temp=-40,125`` prints ``s21_db``, ``idd_ma`` and M1's vds and
       vdsat, and the sizing report records them.
     - open, step 5
   * - R2
     - With the rppd reference the current is 1.22 to 1.37 times its TT
       value at FF and -40 C and 0.45 to 0.64 times at SS, 125 C and 1.08 V.
       Raising it to rescue R1 puts IDD at FF and -40 C at 8.2 to 10.2 mA,
       over the specification's IDD limit.
     - high
     - The self-biased reference of R1. ``design/lna24.json`` carries IDD at
       FF and -40 C and at SS and FF at 125 C together with S21 at the Monte
       Carlo corner.
     - The ``sp`` bench on the schematic at ``ff`` and -40 C and at
       ``ss_1v08`` and 125 C, with the ratio of ``idd_ma`` reported.
       ``make crossings`` adds SS with bcs passives and FF with wcs passives,
       where a source referenced to VGS moves the other way.
     - open, step 5 (crossings in step 7)
   * - R3
     - The kit's LVS deck counts separate TopMetal2 pieces inside the IND
       marker as turns. A plain two-turn spiral with one underpass (w = 6 um,
       s = 2 um, outer 120 um) is one piece and extracts as nr_r = 1 and
       d = 108 um. A model fed those values gives 0.29 nH against 0.81 nH
       drawn and moves S11 at 24 GHz from -21 dB to -4.7 dB, while the
       deck's compare ignores nr_r and LVS stays clean.
     - high
     - The spiral is drawn in the symmetric crossover form, in which the
       TopMetal2 pieces equal the turns. The L_S short fault is drawn across
       the leads outside the IND marker.
     - A pytest case runs the deck's extraction on each generated spiral,
       including two and three turns with the same outline, and compares w,
       s, d and nr_r with the drawn geometry.
     - covered. ``tests/test_spiral.py`` runs the deck's extraction on the
       four spirals of the cell set (one to four turns, two and three turns
       with the same 104 um outline) and reads w, s, d and nr_r back to
       1 nm. Since step 3b ``signoff``'s LVS of each spiral's test cell
       runs the same deck, and ``doc/spiral.md`` states where the L_S short
       fault of step 6 is to be drawn.
   * - R4
     - For nf = 16 and wf = 2 um the strip reads S G1 X G2 D G2 X G1 S, so
       each M1 finger has a separate middle island. The layout holds 32 devices
       and 16 middle nets against 2 devices and one middle net in a
       two-device subcircuit. Series devices are not merged, and LVS of the
       cascode fails on a clean build.
     - high
     - The ``cascode`` subcircuit writes one series pair per finger
       (w = wf, ng = 1), each pair with its own middle node, repeated nf
       times. Sizing characterises the same form.
     - ``tests/test_netlist.py`` checks series pairs with distinct middle
       nodes for nf = 1, 2 and 16. ``signoff run signoff/cells.toml`` passes
       LVS of ``cascode_1x2``, ``cascode_2x2`` and ``cascode_16x2``.
     - covered
   * - R5
     - With one wildcard pending row for the whole specification, a change
       that moves S11 at FF and -40 C to -8 dB files under the wildcard once
       the other rows are met. ``signoff`` then ends OPEN with exit 0 and CI
       passes.
     - high
     - The locked pending list names each specification row on its own.
       ``signoff`` fails a pending row under which nothing fails, so a met
       row must leave the list and a later miss fails CI.
     - Once S11 is met, a deliberate test-bug patch that scales L_G by 0.7
       is applied to a copy, and ``signoff run`` must end FAIL, not OPEN.
     - held by the locked pending list. The L_G fault test is open, step 6.
   * - R6
     - The plan's 43 minutes on 8 cores include 30 minutes of single-thread
       ngspice runs, which take four times as long on 2 cores. The same CI
       would need about 133 minutes against a limit of 60. The two tones at
       23.95 and 24.05 GHz also need a 20 ns window.
     - high
     - Budgets are counted in core-minutes, 90 in all. The two tones move to
       23.8 and 24.2 GHz, which share a 200 MHz grid and need a 5 ns window.
       Each fault rebuilds only what its patch touches.
     - Stage wall and CPU times are recorded in ``doc/ci_times.md`` from a
       ``.ci/run`` pinned with ``taskset -c 0,1``.
     - partly covered. Times are recorded in every step, so the row stays
       open as a standing item.
   * - R7
     - At 27 C a sound design gives ``meets = 1`` in all 40 samples.
       ``signoff`` refuses a group whose only figure is the same in every
       sample, so the Monte Carlo row fails where the yield is 100%.
     - medium
     - The ``mc`` bench prints ``s11_max_db``, ``s21_db`` and ``nf_db`` of
       each sample beside ``meets``.
     - ``signoff run`` accepts the Monte Carlo row at ``ss_1v08`` and 27 C.
     - open, step 5
   * - R8
     - TopMetal2 resistivity rises about 37% from 27 to 125 C, which raises
       the coil resistance by about 17% in the skin regime and lowers Q from
       15 to about 12.8. This costs 0.4 to 0.7 dB of S21 through L_D where
       the margin is about 1 dB, while a model without a temperature term
       still shows Q = 15.
     - medium
     - The pi model's resistors carry the temperature coefficient of
       aluminium, as a square root in the skin regime. The datasheet prints
       Q at 27 and 125 C.
     - A pytest case simulates ``models/inductor2.spice`` in ngspice at 27 and
       125 C and compares the resistance ratio with the hand value.
     - covered. ``tests/test_spiral_model.py`` runs the library in ngspice
       at 27 and 125 C. The series resistance at 24 GHz rises by the square
       root of 1.346 within 2%, with aluminium's coefficient of 0.00353 per K
       from the kit's ngspice library. The model's Q at 27 and 125 C is in
       ``doc/spiral.md`` as an assumption until the datasheet comes, and the
       ``spiral_q`` row holds the extracted three-turn test cell at 15 or
       more (16.70 at 125 C on commit b558845).
   * - R9
     - ``signoff`` keeps the schematic's rfmode when it extracts, and the
       extracted gate resistance is then the model card's, not the layout's.
       For 16 fingers of 2 um, rfmode=0 gives about 3 ohm and rfmode=1
       written as one instance about 43 ohm. With 10 ohm of L_G loss, S11 is
       -18 dB in the first case and -9.2 dB in the second.
     - medium
     - Every RF device is written finger by finger with rfmode=1 and without
       ``m=`` in the schematic, the sizing netlists and the extracted
       netlist, so all three carry the same gate resistance and substrate
       network. This costs gain, and wider fingers recover part of it.
     - ``tests/test_netlist.py`` checks the finger-by-finger form with
       rfmode=1. The gate-resistance study fits the series gate resistance
       from Y11 at 24 GHz for rfmode=0 and for rfmode=1 written both ways,
       and compares each with a hand value from the GatPoly sheet
       resistance, the contact resistance and the finger geometry.
     - partly covered. The study is open, step 4.
   * - R10
     - If the shared conversion used 2kT Rs in place of 4kT Rs, the bench
       figure, the fitted noise parameters and the hand value at Ys = 1/50
       would move together and the cross-check would still pass. Noise
       parameters fitted to M1 rather than the LNA also differ by about
       0.8 dB on a correct design.
     - medium
     - The reference F comes from output noise alone, as
       N_total / (N_total - N_without_source), with a second run in which
       the source resistor is noiseless. A second comparison uses noise
       parameters fitted to the LNA itself.
     - A deliberate test-bug patch that halves 4kT in the shared conversion
       is applied to a copy, and the independent check must fail.
     - open, step 5
   * - R11
     - ``signoff`` sets the circuit temperature and the 50 ohm source
       follows it. At TT and 125 C a bench figure of 4.0 dB is 4.88 dB by the
       290 K definition. The NF50 row then passes a design that misses the
       specification's 4.5 dB.
     - medium
     - The source resistor is held at 290 K (temp = 16.85) and the load is
       noiseless.
     - The noise bench at TT and 125 C, run with and without the 290 K
       source, differs by about 0.9 dB near 4 dB, and a test records it.
     - open, step 5
   * - C1
     - A short or open inside a spiral passes every check. A two-turn L_G
       whose TopMetal1 crossover lacks its TopVia2 at one end is open but
       breaks no DRC rule. The kit's LVS deck ignores TopMetal1 and
       TopMetal2 connections inside the IND marker and still reads the right
       w, s, d and nr_r, and simulation uses the pi model, which leaves
       every row passing. A stray via that shorts two turns passes in the same way.
     - high
     - An own check traces TopMetal1, TopVia2 and TopMetal2 with the IND
       marker ignored and requires LA to reach LB by exactly one path that
       runs through every turn.
     - The check on each generated spiral. A spiral with a missing
       TopVia2 and one with a stray via across two turns must fail it.
     - covered. The own check ``spiral_path`` runs on every spiral of the
       cell set in ``make rules``. ``tests/test_spiral_path.py`` draws a
       three-turn spiral with one landing's cuts removed, with a stray cut
       under the crossing and with two kinds of TopMetal2 bridge between
       turns, and each fails it, while the two- and three-turn spirals pass.
       The spiral itself stays open under ``guardtile:cell:spiral`` until
       step 3b signs it off.
   * - C2
     - None of the three recorded gain attempts reaches the S21 row or the
       Monte Carlo row. At SS and 125 C the best prototype gives 7.9 dB at
       1.2 V and 6.3 dB at 1.08 V. Winning back all of the 120 mV of supply
       is worth about 1.6 dB and tuning out the middle node (pole near
       60 GHz) about 0.6 dB, which together give about 8.5 dB at 1.08 V
       against the specification's 10 dB. All three attempts keep one stage,
       although the specification's current and area limits leave room for a
       second.
     - high
     - One of the three recorded attempts is a two-stage LNA, the
       degenerated cascode followed by an AC-coupled gain stage, within
       8 mA and 0.5 mm2. It is compared with the other attempts on the
       schematic at SS, 125 C and 1.08 V before any LNA layout is drawn.
     - The ``sp`` bench on the schematic of each attempt at SS, 125 C and
       1.08 V, with the best ``s21_db`` of each recorded in the sizing
       report. In step 1 the case held on the core alone: ``signoff sim
       signoff/cells.toml mag --corner ss --at temp=125 --at vdd=1.08,1.2``
       on commit 74a6c39 gives the extracted ``cascode_16x2`` at 3.5 mA a
       maximum available gain of 9.6 dB at 1.08 V against 14.1 dB at 1.2 V
       (7.1 and 10.5 dB with ``--schematic``, whose devices carry the
       model's pre-layout parasitics). A single stage of that core cannot
       reach 10 dB at the Monte Carlo corner.
     - still open, listed under ``guardtile:study:sizing``, steps 4 and 5
       (sizing script and LNA schematic)
   * - C3
     - The start-up row can pass a bias reference that never starts. The
       self-biased reference has a zero-current state, and if its start-up
       branch is too weak at SS, -40 C and 1.08 V, the supply current settles
       at leakage soon after the ramp. Then ``settle_ns`` is small and the
       row passes, because no row judges ``idd_final_ma``. The 100 ns ramp
       also couples charge that can start the loop where a slow supply would
       not.
     - high
     - A row of our own holds the start-up bench's ``idd_final_ma`` within
       5% of the operating-point current of the conducting reference. The
       bench runs with a 100 ns and a 10 ms ramp at every corner and
       temperature, 1.08 V included.
     - The ``startup`` bench with both ramps under ``signoff run`` on the
       schematic.
     - open, listed under ``guardtile:bench:startup``, step 5
   * - C4
     - The inductance of the RF leads is in no netlist, yet it is comparable
       with L_S. With fT = 150 GHz, L_S is 53 pH, and a lead 50 um long and
       10 um wide adds about 25 pH. Extraction gives only R and C. On
       silicon Re(Zin) would rise from 50 to about 75 ohm and the gain fall
       by about 1.9 dB, and leads at L_G and L_D detune their resonances in
       the same way.
     - high
     - The spiral's inductance formula includes its leads up to the device
       and the supply port, from their drawn length and width.
       ``shield_line`` gets a series inductance in its model. The sizing
       script uses both.
     - A pytest case compares the lead term of a drawn lead 50 um long and
       10 um wide with the hand value of about 25 pH, and the sizing report
       gives L_S, L_G and L_D with their leads.
     - partly covered. ``shield_line`` carries the series inductance in
       its model view, from the drawn length and width and the height over
       its shield read from the kit's interconnect file, and
       ``tests/test_shield_line.py`` compares it with Hammerstad and
       Jensen's line. Over a Metal1 shield the 50 x 10 um TopMetal2 lead
       gives 18.2 pH, against 26 pH for the bare bar by Grover's formula,
       which is where the estimate of about 25 pH came from. The spiral's
       model holds its two leads as a loop from their drawn length, width
       and pitch. A pair 50 um long and 10 um wide adds 25.0 pH there, and
       ``tests/test_spiral_model.py`` holds it within 10% of 25 pH and
       compares leads of 20 and 60 um with a two-wire line. Their use in
       sizing comes in step 4. The run ``signoff run signoff/cells.toml``
       in the CI run of commit 74a6c39 gives the extracted 16 x 2 um device
       an fT of 44 to 62 GHz at 0.15 mA/um, so L_S is nearer 130 to 180 pH
       than 53 pH, and an 18 pH lead is still 10 to 14% of it.
   * - C5
     - The pi model fixes the spiral's series resistance at its 24 GHz skin
       value, while ``mu_min`` is judged from 1 to 60 GHz. At 3 GHz the true
       resistance is about 2.4 times lower, so about 5 ohm of damping that
       does not exist sits in series with the input, where the 1 nH bond
       wire resonates with C_CAS. A conditionally stable amplifier can then
       pass the stability row.
     - high
     - The fixed series resistance is replaced by a small R-L ladder fitted
       to the DC and skin-effect resistance from 1 to 60 GHz. Its resistors
       keep the temperature term of R8.
     - A pytest case compares the ladder's resistance with the formula at
       1, 3, 24 and 60 GHz.
     - covered. Each metal of the spiral model has a four-section ladder
       fitted to the skin formula, within 0.17% over 1 to 60 GHz and -40 to
       125 C, and ``tests/test_spiral_model.py`` compares the series
       resistance and inductance with the formula at 1, 3, 24 and 60 GHz,
       within 1% and 0.5%. A value fixed at 24 GHz would be 5.4 ohm too high
       at 3 GHz for the three-turn spiral of the test.
   * - S1
     - The extracted ``cascode_16x2`` coupled its drain to the input gate
       through 1.351 fF of wiring capacitance, four D to G1 capacitors of
       0.338 fF in the netlist of ``signoff extract signoff/cells.toml
       cascode_16x2`` on commit 65e8adc, where the drain's columns and bus
       faced the input fingers that pass under the bus and under the
       cascode gate's bar. The path bypasses the cascode: ``signoff run
       signoff/cells.toml`` gave k from 0.69 at FF and -40 C to 1.04 at SS
       and 125 C, so at eight of nine points ``cascode_mag`` reported the
       maximum stable gain (16.9 dB at TT and 27 C, k = 0.78).
     - medium
     - Fixed on commit ca64db9. The cascode gate's bar in the low row widens
       into a Metal1 plate up to the top of the drain bus, a Metal1 rail on
       S runs along the strip's bottom edge, and the drain columns start one
       space above the rail, so a cascode finger is at least 0.99 um wide.
       The extracted D to G1 capacitance is 0.278 fF; G1's total rose from
       14.75 to 22.08 fF and D's from 8.27 to 13.47 fF. A new row,
       ``cascode_cfb``, bounds -Im(Y12) / (2 pi f) at 24 GHz. The repair's
       aim of 0.3 fF for that whole figure is not met: the devices' own
       gate-to-drain capacitance across the cascode adds 0.53 fF extracted
       and 0.70 fF in the schematic at TT and 27 C, so the row's limit is
       1.0 fF and the best figure is 0.729 fF at SS and -40 C (0.924 fF at
       FF and 125 C). k stays under 1 at FF and -40 C (0.863), FF and 27 C
       (0.950) and TT and -40 C (0.928).
     - ``signoff run signoff/cells.toml`` on commit ca64db9 (the
       ``cascode_cfb`` row at nine points, and k beside every gain in the
       README); in ``tests/test_crosscheck.py``,
       ``test_feedback_capacitance_of_the_cascode`` compares the bench's
       figure with the extracted D to G1 capacitors plus a second AC run on
       the extracted cell and the schematic,
       ``test_drain_wiring_stays_off_the_input_gate`` holds the wiring at
       0.3 fF, and ``test_whole_feedback_capacitance_within_0p3_ff`` keeps
       the unmet 0.3 fF aim as a listed miss.
     - covered; the whole-figure aim of 0.3 fF stays a listed miss
   * - S2
     - At the least finger pitch each island has one Metal2 stripe of
       0.21 um, which the SG13G2 process specification (section 2.15,
       Maximum Current Densities) allows 0.6 mA for 11 years at 105 C. An
       inner island feeds two fingers, so a finger could carry 0.3 mA. The
       specification runs to 125 C, and the process specification gives no
       rule for another temperature.
     - medium
     - Fixed on commit ca64db9. The wiring is rated at 125 C with an assumed
       factor of 0.5 of the 105 C limits (Black's equation, current exponent
       2, activation energy 0.9 eV; 0.58 with 0.7 eV), stated in the README
       and in the comment that heads every finger device's subcircuit. Each
       column is rated by the least of its contacts, vias and Metal2 stripe,
       and a bus is at most 10 um wide (LU.b). A finger at the least pitch
       now carries 0.15 mA (0.075 mA/um at 2 um, half the published
       J_OPT): ``rfnmos_16x2`` 2.4 mA, ``cascode_16x2`` 4.8 mA with 0.6 um
       drain stripes, the 1:4 mirror 0.6 mA. The fT bench (4.8 mA in
       ``rfnmos_16x2``) and the mirror bench (0.8 mA) run above these
       ratings, which does not change their figures but shows that the
       input device must be sized for its current at 125 C.
     - The tests of commit ca64db9 gave way to those of row S9.
     - superseded by S9, which rates the wiring at the contacts' limit
   * - S3
     - The schematic and the extracted netlist rest on different forms of
       the kit's model. Our subcircuits leave ``pre_layout`` at its default
       of 1, which adds the card's estimate of the wiring around each finger,
       while ``signoff`` writes ``pre_layout=0`` with Magic's own wiring
       capacitance. The same 16 x 2 um cascode at SS and 125 C then gives
       10.5 dB on the schematic and 14.1 dB extracted at 1.2 V (the runs of
       C2). No field solver is installed, so it is not known which lies
       nearer to silicon, and a design sized on the extracted figure alone
       may be optimistic.
     - medium
     - The sizing script carries both figures for every binding case and
       sizes on the lower one, and the datasheet says which form each
       figure comes from.
     - The sizing report, with both forms at the binding cases.
     - open, step 4
   * - S4
     - The kit's DRC deck, which ``signoff`` runs, judges LU.b as the N+
       areas that no tie grown by 20 um touches. An N+ area then passes when
       any part of it lies within 20 um of a tie, while the rule asks it of
       every part. A 60 um N+ strip with a tie 1 um from one end passed the
       deck with no marker, and the same strip with its tie 25 um farther
       away was flagged.
     - medium
     - The own check ``latchup`` asks LU.b of every part of every N+ area,
       and the pending list keeps the deck's rule open as a ``tool:`` row.
     - ``make rules`` on every cell of the set in CI, and
       ``tests/test_rules.py`` with a strip whose near end is in reach and
       whose far end is not.
     - covered by the own check, open as ``guardtile:tool:lu_b``
   * - S5
     - ``signoff`` cannot judge a cell that is only metal. Its LVS refuses a
       schematic with no device, which a guard ring and a shield line never
       hold, and its extraction refuses a cell whose two ports are one net,
       which a line with a port at each end always is. The kit's ``ptap1``
       and ``ntap1`` count as wires. A metal resistor marker extracts as an
       ideal resistor in Magic's tech file, which ``signoff`` fails, so that
       route was not tried.
     - medium
     - The rings and lines stay in ``signoff/cells.toml``, so DRC judges
       them, with ``tool:`` rows for their LVS, the lines' extraction and
       the ``shield_line_c`` row. Own tests stand in for the connectivity.
     - ``tests/test_guard_ring.py`` on every ring of the set and the drawn
       net tracing of ``tests/test_shield_line.py`` on every line of the
       set.
     - open as ``tool:`` rows. In the LNA the rings and leads are part of a
       cell with devices, so its LVS and extraction will see them.
   * - S6
     - A finger narrower than 0.47 um leaves its Metal1 stripe under the
       least Metal1 area (M1.d), which the kit's DRC reported for
       ``rfnmos``, ``cascode`` and ``mirror`` alike.
     - low
     - The finger devices refuse a finger under 0.47 um, and since S9 any
       finger outside 1 to 8 um.
     - ``tests/test_params.py``
     - covered
   * - S7
     - The plan's own check ``wide_space`` repeats M1.e, M1.f, Mn.e, Mn.f
       and TM2.bR, which the kit's DRC deck runs in every ``signoff`` DRC
       with the same widths, runs and spacings.
     - low
     - No own check is written for wide spacing, since ``signoff`` judges it,
       and its pending row was dropped.
     - every ``signoff`` DRC
     - covered by ``signoff``
   * - S8
     - Magic, with which ``signoff`` extracts, has no inductor device and
       reads a spiral as a wire that shorts LA to LB, so ``signoff`` refuses
       to extract any cell that holds a spiral and asks for the project's
       own netlist. klayout-pex, the other route the plan named, ran on the
       three-turn test cell but wrote the spiral as ``inductor`` with no
       lead and the fingers without ``rfmode=1``, and asked for newer
       KLayout and Magic than the machine has.
     - high
     - The project's route ``python3 -m guardtile.pex``: Magic with each
       spiral cell as a primitive device, its winding inside the IND marker
       removed and its parameters measured from the drawing, by ``signoff``'s
       own "rc" commands, each call renamed ``inductor2`` with its lead. Each
       spiral of the set is signed off in a test cell beside an ``rfnmos``,
       with the rows ``spiral_l`` and ``spiral_q`` on the three-turn one.
     - ``tests/test_pex.py`` (every spiral's call with its drawn sizes and
       lead, the winding counted once against Magic's extraction of the
       wiring alone, two deliberate test bugs that drop the spiral's call
       and the capacitance, the refusals), and ``signoff run
       signoff/cells.toml``, whose LVS and extraction pass the four test
       cells on commit b558845.
     - covered

   * - S9
     - Every finger device's wiring was rated at 0.15 mA per finger at
       125 C, whatever its width, because one Metal2 stripe of 0.21 um per
       island, feeding two fingers, carries 0.3 mA: ``rfnmos_16x2`` 2.4 mA
       (0.075 mA/um), ``cascode_16x2`` 4.8 mA. The project's own fT bench
       held ``rfnmos_16x2`` at 4.8 mA against that 2.4 mA rating, and the
       mirror bench drew 0.8 mA from a 1:4 mirror rated for 0.6 mA, while the
       LNA's input devices need about 0.2 mA/um at SS and 125 C (J_OPT
       raised by the bias reference). The contacts alone carry 0.17 to
       0.23 mA/um. The 1:4 mirror was also drawn ROOOO, so a linear gradient
       did not cancel in its ratio.
     - high
     - Fixed on commit 8c7c8ec. Each island takes as many contact columns
       as its fingers need at 0.2 mA/um, and everything else is drawn for
       the contacts' current: Via1 and Via2 columns, one stripe that alone
       leaves the strip (a source on Metal2, a drain on Metal3, since a
       stacked stripe joined beside it would carry little behind 9 ohm vias),
       the mirror's Metal1 reference path, and buses within the room LU.b
       leaves. The islands widen to keep the stripes apart, the cascode's
       drain stays bussed at its shielded end and keeps 0.25 um from its
       input fingers, and ``rfnmos`` puts its upper gate heads below its
       drain bus. ``rfnmos_16x2`` and ``cascode_16x2`` are rated for 7.2 mA,
       ``rfnmos_8x4`` for 6.6 mA and the 1:4 mirror for 1.8 mA. The finger
       devices take 1 to 8 um and up to 32 fingers and refuse the rest; the
       mirror centres its reference fingers (1:4 is DOODRDOOD). Every bench
       states its current, which a check holds to the cell's rating. The
       cost is junction capacitance and area: Cdb of ``rfnmos_16x2`` rises
       from 6.9 to 12.7 fF and its area from 107 to 296 um2, fT rises by
       about 5% and the cascode's gain falls by 0.8 to 2 dB, with
       ``cascode_mag`` at 13.48 dB and ``cascode_cfb`` at 0.892 fF at their
       worst points. Past about 72 um of fingers LU.b leaves no room for
       buses that carry 0.2 mA/um, so the largest devices of the range are
       rated by their buses.
     - ``tests/test_ratings.py`` (a hand count of contacts, vias and stripe
       widths at every contact step of one device of each kind, the corners
       of the range with the largest devices as listed misses),
       ``tests/test_loads.py`` (a bench just past its rating, missing and
       garbled ratings and currents, two overloads in both orders),
       ``tests/test_cascode_drain.py`` with a deliberate test bug that adds
       a drain bus below the source bus, ``tests/test_mirror.py`` for the
       arrangement of odd and even ratios, and ``signoff run
       signoff/cells.toml`` on commit 8c7c8ec.
     - covered; devices of more than about 72 um of fingers fall short of
       0.2 mA/um, listed misses

   * - S10
     - The spiral model's Q and capacitances were compared only with the
       formulas that make them. The two deliberate test bugs of this row
       (the skin-effect corner frequency halved in the model and its ladder,
       and the whole oxide capacitance on each port), applied together to a
       copy of commit 261db98, left all 69 tests of
       ``tests/test_spiral_model.py`` and ``tests/test_spiral.py`` passing
       while the model's Q of the three-turn spiral at 24 GHz and 27 C fell
       from 19.93 to 14.61. The oxide capacitance test took 1 to 3 times the
       plate on the three-turn spiral (2.84), and the other three sat at
       3.06 to 3.74 times it. Worse, ``pytest.approx`` adds an absolute
       tolerance of 1e-12 unless told otherwise, so every comparison of a
       capacitance in farads passed whatever its value: the library's
       oxide, crossing and substrate capacitances against the model, the
       shield line ladder's total, and the extracted capacitances that the
       netlist reader returns. The ``shield_line_c`` row's reason said the
       line's capacitance was compared with Hammerstad and Jensen, where
       only its inductance was. The own checks passed a layout drawn on
       another layer map as having nothing to judge, and a NaN length
       failed deep inside the drawing.
     - high
     - Hand values worked from the drawing and the kit's stack with none of
       the model's formulas: R_dc from the drawn lengths (3%), R and Q at
       24 GHz from aluminium's skin depth at 27 and 125 C (5%), the oxide
       capacitance of every spiral within Sakurai and Tamaru's bounds, the
       crossing capacitance from the drawn overlap, the substrate branch
       from the drawn footprint, and Im(Y11 + Y21) / omega of the library at
       100 MHz within 10% of the hand value at each port. Every comparison
       of SI values below 1e-10 states ``abs=0``. The shield line's
       capacitance per length lies within 10% of an embedded line and 1.47
       to 1.57 times a microstrip, both printed in the README, and its
       pending reason says so. ``rings`` and ``latchup`` read the cell's
       netlist and cannot judge a layout without the layers of its devices.
       Every primitive's numeric parameters have a stated range, NaN and
       infinity refused with it.
     - ``tests/test_spiral_hand.py``; ``tests/test_spiral_faults.py``, which
       applies the two deliberate test bugs one at a time to a copy and
       needs each to fail the spiral tests and the unpatched copy to pass;
       ``tests/test_shield_line.py`` with the README's tables compared with
       the code; ``tests/test_rules.py``; the refusal tests of every
       primitive.
     - covered

   * - X1
     - The route measured a spiral from its TopMetal2 alone and read w and s
       from the leads. Cutting each of the four landings of the three-turn
       spiral from 9 TopVia2 cuts to 1 left DRC, LVS, ``spiral_path`` and
       the route's netlist unchanged, so ``spiral_l`` and ``spiral_q``
       passed on the full array's Q (16.70 at 125 C), where the model with
       one cut per landing gives 10.97 from -1/Y12, under the row's 15
       (computed by a test in ``tests/test_pex.py``). A
       winding thinned inside the marker also left the route's netlist
       unchanged, and only the kit's LVS caught it.
     - high
     - The route reads w and s where the marker's centre line crosses the
       rings and refuses a spiral whose rings differ in width or space,
       whose leads differ from the winding in width or gap, whose TopMetal2
       or TopMetal1 inside the marker is narrower than w anywhere, whose
       landing is not covered by both metals or holds another cut count
       than the model's array for its w, or that has a cut on no landing.
       The message names the cell, the landing and both counts, and a
       refused spiral fails ``make build``.
     - ``tests/test_pex.py``: the deliberate test bugs
       ``spiral_landing_one_cut.patch`` and
       ``spiral_winding_thinned.patch``, each of which ``spiral_path``
       passes and ``make build`` refuses in a copy, while the unpatched
       copy builds; a case just past every refusal (one cut missing, a ring
       or a notch 5 nm narrow, a space or lead gap 5 nm wide, a lead 10 nm
       narrow); 25 spirals drawn at sizes from a fixed seed over the
       generator's range, each read exactly and none refused.
     - covered

   * - X2
     - The bench current check passed a bench whose cell holds rated finger
       devices inside it as having nothing to judge. The spiral test cells'
       ``rfnmos_8x4`` (rated 6.6 mA) could be biased at 15 mA in
       ``benches/spiral.sp`` and pass. The ring and line test cells to come
       and the LNA are all such cells.
     - high
     - ``guardtile.loads`` walks the subcircuits of each driven cell's
       netlist and judges every rated device at any depth. A bench states a
       nested device's current by its instance path
       (``load_xdut_xdev_ma``), and a rated device with no statement makes
       the check unable to judge, which fails ``make rules``. The spiral
       bench holds its device off and feeds the drain from a current
       source of the stated 0 mA. The LNA's branch currents will be judged
       by its own ``sp.rating_use`` row.
     - ``tests/test_loads.py``: a nested device just past and just inside
       its rating, one two levels down, a nested device with no statement,
       two nested devices with unequal loads in both orders, a garbled
       nested statement, a command on a cell with a nested rated device;
       the real configuration, with the spiral bench's device at 0 mA of
       6.6 mA.
     - covered

   * - X3
     - The route's per-net wiring test allowed each of IN and G 5% of half
       the winding's oxide capacitance (about 1.13 fF) away from Magic's
       extraction with the spiral removed, while IN carries 0.225 fF, so
       IN's capacitance could be dropped or multiplied by 5.
     - medium
     - Every net of the route's netlist is held within 5% or 0.02 fF of the
       same net in the netlist that Magic writes for the device view, read
       as Magic wrote it. The spiral-removed extraction cannot serve per
       net. It differs only where wiring is drawn on the spiral's own
       metal (IN's pin on lead LA, G's via stack on LB, the VSS strap on
       the ring), whose capacitance the primitive spiral takes out of the
       route's netlist and the model holds, and it gives IN 0.822 fF
       against the route's 0.225 fF. It keeps the half-oxide margin for the
       check that the winding is not counted.
     - ``tests/test_pex.py``: every net of the four test cells; copies with
       IN doubled, dropped and 0.021 fF high, and with G 5.1% high and low,
       fail, while IN 0.019 fF high and G 4.9% high pass; the deliberate
       test bug ``pex_drops_capacitance.patch``.
     - covered

   * - X4
     - The spiral note gave 47.3 to 49.6 fF of wiring and 16.2 fF on G from
       a run before the ratings repair redrew ``rfnmos_8x4``. ``.ci/run``
       on commit 559cca9 gives 55.22 to 57.59 fF.
     - low
     - The note's per-net table is computed by a test on every commit, and
       its other figures name the run that made them.
     - ``test_the_notes_wiring_table_is_the_routes`` in
       ``tests/test_pex.py``.
     - covered

   * - X5
     - The route wrote fingers without rfmode=1 and pre_layout=0. Z at IN at
       24 GHz was 19.6 + j103.9 ohm, not 21.2 + j80.3 (``tests/test_pex.py``
       on commit 69cd853).
     - high
     - Fingers take their schematic devices' switches, or are refused.
     - ``tests/test_pex.py``
     - covered

What held
---------

Some budgets of the plan gave no failing case. IDD at FF with bcs passives
stays under the limit with a flat reference. S11 survives the crossings of
passives against transistors, because a 2.5% shift of the resonance sits well
inside a band of about 12%. The interconnect file gives a spiral Q of 17 to 22
at 27 C, NF50 comes to about 3.1 to 3.4 dB at SS and 125 C, and the core takes
0.2 to 0.3 mm2. Stability was not shown to fail either, but a bench that
drives an ideal VDD at the core pins cannot exercise the C_CAS decoupling.
The ``sp`` bench therefore feeds VDD through 1 nH of bond wire and prints
``mu_min`` from 1 to 60 GHz, and C5 keeps the spiral model from damping that
loop with loss it does not have.
