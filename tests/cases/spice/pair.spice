* ports that do not fit
.subckt pair a b
XR1 a b 0 rppd w=1u l=1u
.ends pair
