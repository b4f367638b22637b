* stability bench of distributed_lna with a shared ground lead: S-parameters from 1 MHz to 300 GHz
* and a current step at the input at 0.5 ns
* Both ports and the supply take the bench ground as their reference, and the block's ground reaches
* it through the lead, which stands for the ground pads and return of a probe or a package. The supply
* comes through one bond wire, 1 nH, as in the stability bench.
.param lead=50p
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
Llead chip 0 {lead}
Xdut in out vcc chip distributed_lna
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Istep 0 in pwl(0 0 0.5n 0 0.51n 1m)
* The transient steps at 5 ps at most. In hand runs of the stability_lead bench on the extraction of
* be660d1 at the slow corner, 125 C, 2 V, one ngspice thread each, a print step of 2 ps gave a ring
* decay of 41.543 dB in 11.7 s, and 5 ps gave 41.606 dB in 7.9 s.
.control
set wr_singlescale
sp dec 50 1meg 300g
wrdata stability.txt s_1_1 s_2_1 s_1_2 s_2_2
tran 5p 4n
wrdata step.txt v(out)
.endc
.end
