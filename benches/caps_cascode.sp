Terminal capacitances of cascode_16x2 at its gain bias with D and G2 at VDD, from Y at 1 GHz

Xdut d g1 g2 s b cascode_16x2

* drain current of Xdut in mA, as its gain bench; python3 -m guardtile.loads holds it to the cell's rating
.csparam load_xdut_ma = 3.5

* every terminal on its own source: DC bias, AC 0 until it is the driven one
Vd d 0 dc {vdd} ac 0
Vg1 g1 0 dc 0.8 ac 0
Vg2 g2 0 dc {vdd} ac 0
Vs s 0 dc 0 ac 0
Vb b 0 dc 0 ac 0

.control
* input gate voltage for that current, as the gain bench
dc Vg1 0.3 1.2 2m
let id_a = -1e-3 * load_xdut_ma
meas dc vg1_v find v(g1) when vd#branch=$&id_a
set vg1 = $&vg1_v
alter Vg1 dc = $vg1
op
let id_ma = -1e3 * i(Vd)
print id_ma

* no figure unless the search found the bias, since a failed meas leaves the gate at 0.8 V
* C_xy = -Im(I_x / V_y) / omega, I_x the current into the read terminal x, V_y the driven one;
* G1 is read with D or S driven, Cds and Cdb read S and B with D driven, Csb reads B with S driven
if abs(id_ma - load_xdut_ma) < 0.01 * load_xdut_ma
  alter Vd ac = 1
  ac lin 1 1e9 1e9
  let cgd_ff = 1e15 * imag(i(Vg1)) / (2 * pi * 1e9)
  let cds_ff = 1e15 * imag(i(Vs)) / (2 * pi * 1e9)
  let cdb_ff = 1e15 * imag(i(Vb)) / (2 * pi * 1e9)
  print cgd_ff cds_ff cdb_ff
  alter Vd ac = 0
  alter Vs ac = 1
  ac lin 1 1e9 1e9
  let cgs_ff = 1e15 * imag(i(Vg1)) / (2 * pi * 1e9)
  let csb_ff = 1e15 * imag(i(Vb)) / (2 * pi * 1e9)
  print cgs_ff csb_ff
else
  echo "no capacitance: the bias search did not reach the stated drain current"
end
.endc

.end
