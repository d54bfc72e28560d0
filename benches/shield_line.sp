Capacitance of shield_line_50x10 from its line to its shield at 1 MHz

Xdut line line 0 shield_line_50x10

* both ends of the line driven together, the shield at ground
Vline line 0 dc 0 ac 1

.control
ac lin 3 0.5e6 1.5e6
let c_line_ff = 1e15 * imag(-i(Vline)) / (2 * pi * frequency)
meas ac c_ff find c_line_ff at=1e6
.endc

.end
