Hand-written case: the rfnmos_8x4 inside a spiral test cell in an expression

Xdut in g d 0 0 spiral_case_gate_rfnmos_8x4
.param load_xdut_xdev_ma = {6.6 / 2}
Idev 0 d dc {load_xdut_xdev_ma * 1e-3}
Vin in 0 dc 0
Vg g 0 dc 0.8

.control
op
.endc

.end
