mirror_n_1x4_w2 at two thirds past its rating of output current

Xdut iref iout 0 0 mirror_n_1x4_w2
.param load_xdut_ma = 1.0
Iin 0 iref dc {load_xdut_ma / 4 * 1e-3}
Vout iout 0 dc 0.6

.control
op
.endc

.end
