Current ratio of mirror_n_1x4_w2

Xdut iref iout 0 0 mirror_n_1x4_w2

* output current of Xdut in mA; python3 -m guardtile.loads holds it to the cell's rating
.param load_xdut_ma = 0.8

* a quarter of it into the diode through a sense source, 0.1 mA/um in the 1:4 mirror's reference
Iin 0 feed dc {load_xdut_ma / 4 * 1e-3}
Vref feed iref dc 0

* IOUT held at the voltage of IREF, so both devices see the same drain voltage
Ehold hold 0 iref 0 1
Vout hold iout dc 0

.control
op
let iref_ma = 1e3 * i(Vref)
let iout_ma = 1e3 * i(Vout)
let vref_v = v(iref)
let iout_iref_ratio = iout_ma / iref_ma
print iref_ma iout_ma vref_v iout_iref_ratio
.endc

.end
