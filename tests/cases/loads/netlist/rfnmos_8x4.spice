* rfnmos_8x4 with a garbled rating line, its figure in a decimal comma
* wiring carries at most 1,2 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_8x4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends rfnmos_8x4
