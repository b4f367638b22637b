* two pi sections of a 50 ohm constant-k line with a 20 GHz cutoff, so that S21 has a 3 dB edge
* below 30 GHz
.subckt distributed_lna in out vcc vss
C1 in vss 159.155f
L1 in middle 795.775p
C2 middle vss 318.310f
L2 middle out 795.775p
C3 out vss 159.155f
Rb vcc vss 1k
.ends distributed_lna
