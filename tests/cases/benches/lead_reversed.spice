* the stage of lead.spice turned round, from out to in
.subckt distributed_lna in out vcc vss
Rin out vss 300
Rx out x 10
Cx x vss 0.1p
Gm vss in x vss 40m
Rout in vss 40
Rb vcc vss 1k
.ends distributed_lna
