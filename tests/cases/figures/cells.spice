* a small block: two HBTs, an lv PMOS and a resistor
.subckt small in out vcc vss
XQ1 mid in vss vss npn13G2 Nx=1 le=0.9u we=0.07u
Xinner mid out vcc vss pair
XR1 vcc out vss rppd w=2u l=2u b=0 m=1
.ends small
.subckt pair a b vcc vss
XQ2 b a e vss npn13G2 Nx=1
+ le=0.9u we=0.07u
XM1 b a vcc vcc sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends pair
