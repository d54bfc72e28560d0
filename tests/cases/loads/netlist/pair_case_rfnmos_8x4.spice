* Hand-written case: a cell with two rated rfnmos_8x4 inside it, each on its own drain

* wiring carries at most 6.6 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_8x4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends rfnmos_8x4
.subckt pair_case_rfnmos_8x4 DA DB G S VSS
Xa DA G S VSS rfnmos_8x4
Xb DB G S VSS rfnmos_8x4
.ends pair_case_rfnmos_8x4
