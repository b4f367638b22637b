* a matched 6.02 dB resistive pad in place of the block, with a divider that gives every
* labelled HBT net a known voltage
.subckt distributed_lna in out vcc vss
R1 in vss 150
R2 in out 37.5
R3 out vss 150
Rd1 vcc d1 100
Rd2 d1 e1 100
Rd3 e1 vss 100
Rd4 d1 d2 1e-3
Rd5 e1 e2 1e-3
.ends distributed_lna
