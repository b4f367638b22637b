* startup bench of distributed_lna: vcc ramps from 0 V with every capacitor discharged, fast and slow
.param ramp = 1u
Vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut in out vcc 0 distributed_lna
Rin in 0 50
Rout out 0 50
.control
set filetype = ascii
op
print all > op.txt
tran 5n 5u uic
write fast.raw all
alterparam ramp = 100u
reset
tran 200n 110u uic
write slow.raw all
.endc
.end
