* a small block of HBTs and a resistor, without MOS devices
.subckt small in out vcc vss
XQ1 mid in vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 out vcc mid vss npn13G2 Nx=1 le=0.9u we=0.07u
XR1 vcc out vss rppd w=2u l=2u b=0 m=1
.ends small
