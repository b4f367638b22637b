* a small block whose subcircuit is never closed
.subckt small in out vcc vss
XQ1 mid in vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XM1 out mid vcc vcc sg13_lv_pmos w=1u l=1u ng=1 m=1
