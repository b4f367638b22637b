* a subcircuit without its end
.subckt open a b
XR1 a b 0 rppd w=1u l=1u
