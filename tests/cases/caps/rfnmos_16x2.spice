* Stand-in for rfnmos_16x2 in tests/test_caps_bench.py: known ideal capacitors and a drain current of
* 5 mS x V(G, S), so the bench's search finds 4.8 mA at 0.96 V. Each t* capacitor hangs on a copy of one
* terminal's voltage, so it couples one way only, into the terminal that the bench must not read.
.subckt rfnmos_16x2 D G S B
* the figures: Cgs 20 fF, Cgd 5 fF, Cds 3 fF, Cdb 7 fF, Csb 11 fF
Cgs G S 20f
Cgd G D 5f
Cds D S 3f
Cdb D B 7f
Csb S B 11f
* gate to bulk, in no figure
Cgb G B 13f
* one-way couplings: D and S from G, D from S, D and S from B
Ecg cg 0 G 0 1
Ecs cs 0 S 0 1
Ecb cb 0 B 0 1
Ctdg cg D 2f
Ctsg cg S 4f
Ctds cs D 6f
Ctdb cb D 8f
Ctsb cb S 9f
Gm D S G S 5m
.ends rfnmos_16x2
