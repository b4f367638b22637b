* a series capacitor of 2.5 pF between the ports, a time constant of 0.25 ns with both ports
.subckt distributed_lna in out vcc vss
C1 in out 2.5p
Rb vcc vss 1k
.ends distributed_lna
