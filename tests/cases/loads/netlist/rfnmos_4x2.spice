* rfnmos_4x2 with its rating line lost
.subckt rfnmos_4x2 D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends rfnmos_4x2
