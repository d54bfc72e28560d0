* mirror_n_1x4_w2, the head of its netlist as guardtile writes it, with its reference finger and one output finger
* wiring carries at most 0.6 mA of output current for 11 years at 125 C, taken as 0.5 of the process specification's limits at 105 C
.subckt mirror_n_1x4_w2 IREF IOUT S B
XM1 IREF IREF S B sg13_lv_nmos w=2u l=0.13u ng=1
XM2 IOUT IREF S B sg13_lv_nmos w=2u l=0.13u ng=1
.ends mirror_n_1x4_w2
