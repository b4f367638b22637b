* noise bench of distributed_lna: input-referred noise from 3.1 GHz to the spec's upper band edge in
* steps of about 50 MHz. The edge, band_high, comes from build/size/band.spice, which hoads size writes
* from the spec file and signoff includes.
* Source and load are noiseless, because an instance temperature does not hold a resistor at
* 290 K in ngspice 45 and the load's noise is no part of the amplifier's. The noise figure is
* 1 + inoise^2 / (4 k 290 K 50 ohm), taken by benches/figures.tcl.
.csparam band_high={band_high}
Vcc vcc 0 {vdd}
Vs source 0 dc 0 ac 1
Rs source in 50 noisy=0
Xdut in out vcc 0 distributed_lna
Rl out 0 50 noisy=0
.control
set wr_singlescale
let points = floor((band_high - 3.1e9) / 50e6 + 0.5) + 1
noise v(out) Vs lin $&points 3.1g $&band_high
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
