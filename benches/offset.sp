* offset: input offset of diff_pair with its drains held and a 40 uA tail

.param step = 1m
Vdd VDD 0 {vdd}
Vd1 VDD D1 dc {0.2*vdd}
Vd2 VDD D2 dc {0.2*vdd}
Vcm CM 0 dc {vdd/2}
Vg1 G1 CM dc 0
Vg2 G2 CM dc 0
Itail S 0 dc 40u
Xdut D1 G1 D2 G2 S 0 diff_pair

.control
set noaskquit
dc vg1 0 1m 1m
let difference = i(vd1) - i(vd2)
let gm_us = (difference[1] - difference[0]) / 1m * 1e6
let offset_mv = -difference[0] / (difference[1] - difference[0])
print gm_us offset_mv
.endc
