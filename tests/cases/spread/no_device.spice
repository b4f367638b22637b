* no device of the kit
.subckt distributed_lna in out vcc vss
R1 in out 50
.ends
