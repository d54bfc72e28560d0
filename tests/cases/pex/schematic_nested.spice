* A schematic for the tests of guardtile.pex: an RF cascode and a mirror finger of the same size two levels
* below the top cell, written by hand
.subckt cascode D G1 G2 S B
XM1 mid G1 S B sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2 D G2 mid B sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends cascode

.subckt stage OUT IN BIAS VSS
Xcas OUT IN BIAS VSS VSS cascode
XM3 BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends stage

.subckt top OUT IN BIAS VSS
Xstage OUT IN BIAS VSS stage
.ends top
