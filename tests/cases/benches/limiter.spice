* a matched limiter in place of the block: 50 ohm in, and an open-circuit output of
* 2 x 0.1 V x tanh(v(in) / 0.1 V) behind 50 ohm
.subckt distributed_lna in out vcc vss
Rin in vss 50
Bout drive vss V = 0.2 * tanh(v(in, vss) / 0.1)
Rout drive out 50
Rb vcc vss 1k
.ends distributed_lna
