* a shunt capacitor of 0.31831 pF between the joined ports, a 20 GHz corner with 25 ohm
.subckt distributed_lna in out vcc vss
R1 in out 1e-6
C1 out vss 0.31831p
Rb vcc vss 1k
.ends distributed_lna
