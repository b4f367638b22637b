* a block without spirals
.subckt distributed_lna in out vcc vss
R1 in out 50
.ends distributed_lna
