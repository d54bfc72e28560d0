Hand-written case: two rated devices in a cell that one statement name would cover

Xdut d g 0 0 clash_case
.param load_xdut_xa_xb_xc_ma = 1
Idev 0 d dc {load_xdut_xa_xb_xc_ma * 1e-3}
Vg g 0 dc 0.8

.control
op
.endc

.end
