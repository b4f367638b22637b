* two spirals of the block, as the extraction writes them
.subckt distributed_lna in out vcc vss
XLd1_XLine in d1 vss inductor2 w=8.0u s=2.1u d=75.31u nr_r=2 shunt=0
XLd2_XLine d1 out vss inductor2 w=12.0u s=2.1u d=144.59u nr_r=2 shunt=0
C1 d1 vss 100f
.ends distributed_lna
