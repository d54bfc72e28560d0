* A netlist as Magic's ext2spice writes it for a cell with one spiral as a primitive device, written by hand
* for the tests of guardtile.pex.

.subckt top VSS IN G D
Xcoil_0 VSS IN G coil lead=20u nr_r=3 d=60u s=2u w=6u
X0 D G.t1 VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
C0 G D 0.9f
C1 G.n0 VSS 0.5f $ **FLOATING
C2 IN VSS 0.2f
R0 G G.n0 2.5
R1 G.n0 G.t1 1.5
.ends
