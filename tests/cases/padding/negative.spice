* distributed_lna, a made-up extraction for the padding tests
.subckt distributed_lna in out vcc vss
C0 b1 vss 10e-15
C1 t2 b1 5e-15
C2 b1 XLb1_XLine_b1_sub 20e-15
C3 b1 b2 1e-15
C4 b2 vss -12e-15
C5 b0 vss 3e-15
C6 b3 vss 4e-15
C7 d0 vss 6e-15
C8 d1 vss 7e-15
C9 d2 casc 8e-15
C10 d3 vss 9e-15
R0 b1 b1.n0 0.5
XLb1_XLine b0 b1 vss inductor2 w=8.0u s=2.1u d=75.31u nr_r=2 shunt=0
.ends distributed_lna
