.subckt term a b vss
XR1 a b vss rppd w=2u l=10u m=1 b=0
XC1 b vss cap_cmim w=10u l=10u m=1
.ends
