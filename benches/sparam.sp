* sparam bench of distributed_lna: S-parameters from 1 to 12 GHz in 50 MHz steps
Vcc vcc 0 {vdd}
Xdut in out vcc 0 distributed_lna
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
sp lin 221 1g 12g
let s11 = db(mag(s_1_1) + 1e-15)
let s21 = db(mag(s_2_1) + 1e-15)
let s12 = db(mag(s_1_2) + 1e-15)
let s22 = db(mag(s_2_2) + 1e-15)
wrdata sp.txt s11 s21 s12 s22
.endc
.end
