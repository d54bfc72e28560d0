rfnmos_16x2 with no current stated

Xdut d g 0 0 rfnmos_16x2
Vd d 0 dc 0.6
Vg g 0 dc 0.8

.control
dc Vg 0.3 1.2 2m
let id_a = -1e-3 * 4.8
meas dc vgs_v find v(g) when vd#branch=$&id_a
.endc

.end
