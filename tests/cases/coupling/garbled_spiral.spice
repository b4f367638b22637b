* a spiral without its diameter
.subckt distributed_lna in out vcc vss
XLd1_XLine d0 d1 vss inductor2 w=8.0u s=2.1u nr_r=2 shunt=0
.ends distributed_lna
