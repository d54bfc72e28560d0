* Stand-in for rfnmos_16x2 that draws no drain current, so the bench's bias search fails.
.subckt rfnmos_16x2 D G S B
Cgs G S 20f
Cgd G D 5f
Cds D S 3f
Cdb D B 7f
Csb S B 11f
.ends rfnmos_16x2
