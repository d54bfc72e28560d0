* Hand-written case: two rated devices whose instance paths Xa_xb.Xc and Xa.Xb_xc join to one statement name

* wiring carries at most 6.6 mA of drain current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt rfnmos_8x4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
.ends rfnmos_8x4
.subckt wrap_c_case D G S VSS
Xc D G S VSS rfnmos_8x4
.ends wrap_c_case
.subckt wrap_b_c_case D G S VSS
Xb_xc D G S VSS rfnmos_8x4
.ends wrap_b_c_case
.subckt clash_case D G S VSS
Xa_xb D G S VSS wrap_c_case
Xa D G S VSS wrap_b_c_case
.ends clash_case
