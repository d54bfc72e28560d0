fT of rfnmos_16x2 at 0.6 V drain

Xdut d g 0 0 rfnmos_16x2

* drain current of Xdut in mA, 0.15 mA/um over 16 x 2 um; python3 -m guardtile.loads holds it to the cell's rating
.csparam load_xdut_ma = 4.8

* drain at 0.6 V, an AC short
Vd d 0 dc 0.6

* gate bias through a choke, AC current drive of 1 A so that |i(Vd)| reads as |h21|
Vg bias 0 dc 0.8
Lg bias g 1e6
Iin 0 g dc 0 ac 1

.control
* gate voltage for that drain current
dc Vg 0.3 1.2 2m
let id_a = -1e-3 * load_xdut_ma
meas dc vgs_v find v(bias) when vd#branch=$&id_a
set vgs = $&vgs_v
alter Vg dc = $vgs
op
let id_ma = -1e3 * i(Vd)
print id_ma

* Read at 10 GHz, well under fT, where |h21| still falls at 20 dB/decade.
* Nearer fT the Cgd feedthrough flattens |h21| and inflates f x |h21|.
ac dec 10 1e9 100e9
let ft = mag(i(Vd)) * frequency / 1e9
meas ac ft_ghz find ft at=10e9
.endc

.end
