* a matched 6.02 dB pad in place of the block
.subckt distributed_lna in out vcc vss
R1 in vss 150
R2 in out 37.5
R3 out vss 150
Rb vcc vss 1k
.ends distributed_lna
