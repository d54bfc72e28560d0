Maximum available gain and feedback capacitance of cascode_16x2 at 24 GHz

Xdut d g1 g2 0 0 cascode_16x2

* drain current of Xdut in mA; python3 -m guardtile.loads holds it to the cell's rating
.csparam load_xdut_ma = 3.5

* supply through a choke, cascode gate at VDD
Vdd vdd 0 dc {vdd}
Lfeed vdd d 1e6
Vg2 g2 0 dc {vdd}

* input gate bias through a choke
Vg1 bias 0 dc 0.8
Lg1 bias g1 1e6

* ports
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Cin in g1 1
Vout out 0 dc 0 ac 1 portnum 2 z0 50
Cout out d 1

.control
* input gate voltage for that drain current
dc Vg1 0.3 1.2 2m
let id_a = -1e-3 * load_xdut_ma
meas dc vg1_v find v(bias) when vdd#branch=$&id_a
set vg1 = $&vg1_v
alter Vg1 dc = $vg1
op
let id_ma = -1e3 * i(Vdd)
print id_ma

sp lin 1 24e9 24e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let k_factor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
let msg = mag(S_2_1 / S_1_2)

* Both gains are power ratios, hence 10 log10. Below k = 1 the figure is the
* maximum stable gain |S21/S12|.
if k_factor < 1
  let mag_db = 10 * log10(msg)
else
  let mag_db = 10 * log10(msg * (k_factor - sqrt(k_factor^2 - 1)))
end
print k_factor mag_db

* feedback capacitance from the output to the input gate, which the cascode
* exists to keep small: -Im(Y12) / (2 pi f), in fF
let cfb_ff = -1e15 * imag(Y_1_2) / (2 * pi * 24e9)
print cfb_ff
.endc

.end
