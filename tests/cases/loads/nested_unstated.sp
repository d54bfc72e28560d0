Hand-written case: a spiral test cell whose current is stated for the cell, not for the rfnmos_8x4 inside it

Xdut in g d 0 0 spiral_case_gate_rfnmos_8x4
.param load_xdut_ma = 0
Idev 0 d dc {load_xdut_ma * 1e-3}
Vin in 0 dc 0
Vg g 0 dc 0.8

.control
op
.endc

.end
