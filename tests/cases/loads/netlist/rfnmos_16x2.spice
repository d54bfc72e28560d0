* rfnmos_16x2, the head of its netlist as guardtile writes it, one finger of sixteen
* wiring carries at most 2.4 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_16x2 D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends rfnmos_16x2
