* two pi sections of a 50 ohm constant-k line with a 100 GHz cutoff, C/2 at either end
.subckt distributed_lna in out vcc vss
C1 in vss 31.831f
L1 in middle 159.155p
C2 middle vss 63.662f
L2 middle out 159.155p
C3 out vss 31.831f
Rb vcc vss 1k
.ends distributed_lna
