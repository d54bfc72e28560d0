* Hand-written case: a cell whose subcircuit opens another before it ends

.subckt inner_case D G S VSS
* wiring carries at most 6.6 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_8x4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends rfnmos_8x4
Xdev D G S VSS rfnmos_8x4
.ends inner_case
