Capacitance between PLUS and MINUS of cmim_4x4_10x10

Xdut plus minus cmim_4x4_10x10

* PLUS driven; MINUS at AC ground through its own source, which reads only the plate-to-plate current
Vplus plus 0 dc 0 ac 1
Vminus minus 0 dc 0

.control
* At 10 MHz the series resistance moves Im(Y) by (omega R C)^2, far below 1e-6.
ac lin 1 10e6 10e6
let c_pf = im(i(Vminus)) / (2 * pi * real(frequency)) * 1e12
print c_pf
.endc

.end
