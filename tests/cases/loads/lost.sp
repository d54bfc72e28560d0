Hand-written case: a cell whose netlist lacks the rfnmos_8x4 it uses

Xdut d g 0 0 lost_case_rfnmos_8x4
.param load_xdut_xdev_ma = 1
Idev 0 d dc {load_xdut_xdev_ma * 1e-3}
Vg g 0 dc 0.8

.control
op
.endc

.end
