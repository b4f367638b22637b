* bandedge bench of distributed_lna: S21 from 1 to 30 GHz in 50 MHz steps
Vcc vcc 0 {vdd}
Xdut in out vcc 0 distributed_lna
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
sp lin 581 1g 30g
let s21 = db(mag(s_2_1) + 1e-15)
wrdata band.txt s21 s_2_1
.endc
.end
