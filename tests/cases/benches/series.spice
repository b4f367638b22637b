* a 50 ohm resistor between the ports in place of the block
.subckt distributed_lna in out vcc vss
R1 in out 50
Rb vcc vss 1k
.ends distributed_lna
