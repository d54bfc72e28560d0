* Stand-in for cascode_16x2 that draws no drain current, so the bench's bias search fails.
.subckt cascode_16x2 D G1 G2 S B
Cgs G1 S 20f
Cgd G1 D 0.5f
Cds D S 3f
Cdb D B 7f
Csb S B 11f
.ends cascode_16x2
