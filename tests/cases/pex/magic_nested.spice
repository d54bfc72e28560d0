* A netlist as Magic's ext2spice writes it for the nested schematic's layout, with drain and source of one
* finger swapped, written by hand for the tests of guardtile.pex.

.subckt top VSS IN OUT BIAS
X0 a_12_n40# IN.t0 VSS.t1 VSS.t0 sg13_lv_nmos ad=0.26p pd=2.26u as=0.68p ps=4.68u w=2u l=0.13u
X1 OUT.t1 BIAS.t2 a_12_n40# VSS.t2 sg13_lv_nmos ad=0.68p pd=4.68u as=0.26p ps=2.26u w=2u l=0.13u
X2 VSS.t3 BIAS.t0 BIAS.t1 VSS.t4 sg13_lv_nmos ad=0.65p pd=2.65u as=0.65p ps=2.65u w=2u l=0.13u
C0 OUT VSS 0.4f
.ends
