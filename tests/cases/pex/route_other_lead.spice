* A netlist in the form that guardtile.pex writes, written by hand: the spiral's lead is 30 um, not the 20 um drawn.
.subckt spiral_3t_w6_s2_d60_gate_rfnmos_8x4 IN G D S VSS
Xspiral_3t_w6_s2_d60_0 IN G VSS inductor2 w=6u s=2u d=60u nr_r=3 lead=30u
X0 D G.t1 S VSS sg13_lv_nmos w=4u l=0.13u
C0 G D 0.9f
.ends
