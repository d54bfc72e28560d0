Hand-written case: the rfnmos_16x2 two levels down in a cell, just past its rating

Xdut d g 0 0 stage_case_rfnmos_16x2
.csparam load_xdut_xcore_xin_ma = 2.41
Vd d 0 dc 0.6
Vg g 0 dc 0.8

.control
dc Vg 0.3 1.2 2m
let id_a = -1e-3 * load_xdut_xcore_xin_ma
meas dc vgs_v find v(g) when vd#branch=$&id_a
.endc

.end
