* Hand-written case: a spiral test cell that holds a rated rfnmos_8x4 and has no rating of its own

.subckt spiral_case_3t SA SB SUB
Xind SA SB SUB inductor2 w=6u s=2u d=60u nr_r=3 lead=20u
.ends spiral_case_3t
* wiring carries at most 6.6 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_8x4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
XM2 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends rfnmos_8x4
.subckt spiral_case_gate_rfnmos_8x4 IN G D S VSS
Xind IN G VSS spiral_case_3t
Xdev D G S VSS rfnmos_8x4
.ends spiral_case_gate_rfnmos_8x4
