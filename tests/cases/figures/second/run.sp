* a deck of the small block
Vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut in out vcc 0 small
.end
