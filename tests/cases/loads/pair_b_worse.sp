Hand-written case: two rfnmos_8x4 in one cell, Xb a quarter past its rating and Xa a twentieth

Xdut da db g 0 0 pair_case_rfnmos_8x4
.param load_xdut_xa_ma = 6.93
.param load_xdut_xb_ma = 8.25
Ia 0 da dc {load_xdut_xa_ma * 1e-3}
Ib 0 db dc {load_xdut_xb_ma * 1e-3}
Vg g 0 dc 0.8

.control
op
.endc

.end
