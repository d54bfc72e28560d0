* Stand-in for cascode_16x2 in tests/test_caps_bench.py: known ideal capacitors and a drain current of
* 5 mS x V(G1, S), so the bench's search finds 3.5 mA at 0.7 V. Each t* capacitor hangs on a copy of one
* terminal's voltage, so it couples one way only, into the terminal that the bench must not read.
.subckt cascode_16x2 D G1 G2 S B
* the figures: Cgs (G1 to S) 20 fF, Cgd (G1 to D) 0.5 fF, Cds 3 fF, Cdb 7 fF, Csb 11 fF
Cgs G1 S 20f
Cgd G1 D 0.5f
Cds D S 3f
Cdb D B 7f
Csb S B 11f
* G2, which the bench holds at AC ground, to every other terminal, in no figure
Cg1g2 G1 G2 13f
Cg2d G2 D 17f
Cg2s G2 S 19f
Cg2b G2 B 23f
* one-way couplings: D and S from G1, D from S, D and S from B
Ecg cg 0 G1 0 1
Ecs cs 0 S 0 1
Ecb cb 0 B 0 1
Ctdg cg D 2f
Ctsg cg S 4f
Ctds cs D 6f
Ctdb cb D 8f
Ctsb cb S 9f
Gm D S G1 S 5m
.ends cascode_16x2
