DC resistance between A and B of rppd_6x0p5x10

Xdut a b rppd_6x0p5x10

Va a 0 dc 0.1
Vb b 0 dc 0

.control
op
* current arriving at B, so any leak from the string to the substrate reads as a higher resistance
let r_kohm = 0.1 / i(Vb) / 1e3
print r_kohm
.endc

.end
