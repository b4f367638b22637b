* a unilateral stage whose only feedback is a ground lead in common with both ports: a 300 ohm
* input, a 10 ohm and 0.1 pF low-pass ahead of 40 mS into the output, a 40 ohm output
.subckt distributed_lna in out vcc vss
Rin in vss 300
Rx in x 10
Cx x vss 0.1p
Gm vss out x vss 40m
Rout out vss 40
Rb vcc vss 1k
.ends distributed_lna
