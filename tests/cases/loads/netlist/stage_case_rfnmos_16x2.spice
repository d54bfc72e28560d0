* Hand-written case: a rated rfnmos_16x2 two levels down, inside an unrated core inside the cell

* wiring carries at most 2.4 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_16x2 D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends rfnmos_16x2
.subckt core_case D G S VSS
Xin D G S VSS rfnmos_16x2
XC1 G S cap_cmim w=5u l=5u
.ends core_case
.subckt stage_case_rfnmos_16x2 D G S VSS
Xcore D G S VSS core_case
.ends stage_case_rfnmos_16x2
