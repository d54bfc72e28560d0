Hand-written case: a cell whose subcircuit opens another before it ends

Xdut d g 0 0 inner_case
.param load_xdut_xdev_ma = 1
Idev 0 d dc {load_xdut_xdev_ma * 1e-3}
Vg g 0 dc 0.8

.control
op
.endc

.end
