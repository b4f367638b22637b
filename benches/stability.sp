* stability bench of distributed_lna: S-parameters from 1 MHz to 300 GHz and a current step at the
* input at 0.5 ns, with the leads of the package
* The supply reaches the chip through one bond wire, 1 nH, and the block's ground reaches the
* supply's return through several ground pads in parallel, 0.1 nH. The ports take the block's own
* ground as their reference, as a probe's ground pads or a neighbouring block on the chip do. A
* ground lead in series with both ports made the block oscillate near 3 GHz at 100 pH and 12 GHz
* at 30 pH, so the block must share its ground with the stages around it. The cascode base and
* its decoupling lie inside the block and get their lead from the layout's extraction, not here.
* With the default reltol the operating point left the output at -66 mV at the slow_low_res corner,
* 125 C, 2 V, and the step began on a settling output. With reltol 1e-4 the operating point of
* the block of 1ed43b4 left the output of the stability bench at -10 mV at that point (clean-clone
* CI run of 1ed43b4), and reltol 1e-6 moved the fault to fast_high_res, 125 C, 2 V and to a time
* step too small on the schematic (clean-clone CI run of 266ffa6). A shunt of 1e12 ohm from every
* node to ground, 1 pA a volt, put the output within 1 nV of zero at all three points and at
* slow_low_res, 125 C, 2 V of 266ffa6 (hand runs, not kept).
.option reltol=1e-4 rshunt=1e12
Vcc supply 0 {vdd}
Lsupply supply vcc 1n
Lground chip 0 0.1n
Xdut in out vcc chip distributed_lna
Vp1 in chip dc 0 ac 1 portnum 1 z0 50
Vp2 out chip dc 0 ac 0 portnum 2 z0 50
Istep chip in pwl(0 0 0.5n 0 0.51n 1m)
* The transient steps at 5 ps at most. In hand runs of the stability_lead bench on the extraction of
* be660d1 at the slow corner, 125 C, 2 V, one ngspice thread each, a print step of 2 ps gave a ring
* decay of 41.543 dB in 11.7 s, and 5 ps gave 41.606 dB in 7.9 s.
.control
set wr_singlescale
sp dec 50 1meg 300g
wrdata stability.txt s_1_1 s_2_1 s_1_2 s_2_2
tran 5p 4n
let output = v(out) - v(chip)
wrdata step.txt output
.endc
.end
