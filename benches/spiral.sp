Inductance and Q at 24 GHz of the spiral between IN and G of its test cell, from -1/Y12

Xdut in g d 0 0 spiral_3t_w6_s2_d60_gate_rfnmos_8x4

* The device is off (gate and source at 0 V), so it only loads G, which Y12
* does not see: -1/Y12 is the series branch from IN to G. Its drain is fed
* from a current source of the stated current, which is open at AC.
.param load_xdut_xdev_ma = 0
Idev 0 d dc {load_xdut_xdev_ma * 1e-3}
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Vout g 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1 24e9 24e9
let zs = -1 / Y_1_2
let l_nh = 1e9 * imag(zs) / (2 * pi * 24e9)
let q_24ghz = imag(zs) / real(zs)
print l_nh q_24ghz
.endc

.end
