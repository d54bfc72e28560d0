cmim_1x1_5x5, which has no rating

Xdut plus 0 cmim_1x1_5x5
Vplus plus 0 dc 0 ac 1

.control
ac lin 1 10e6 10e6
.endc

.end
