* noise bench of distributed_lna: input-referred noise from 3.1 to 8 GHz in 50 MHz steps
* Source and load are noiseless, because an instance temperature does not hold a resistor at
* 290 K in ngspice 45 and the load's noise is no part of the amplifier's. The noise figure is
* 1 + inoise^2 / (4 k 290 K 50 ohm), taken by benches/figures.tcl.
Vcc vcc 0 {vdd}
Vs source 0 dc 0 ac 1
Rs source in 50 noisy=0
Xdut in out vcc 0 distributed_lna
Rl out 0 50 noisy=0
.control
set wr_singlescale
noise v(out) Vs lin 99 3.1g 8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
