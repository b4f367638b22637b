* an npn13G2 model whose base resistance names a parameter that no corner sets
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ rbx = '6.93E+00*(4/Nx)**0.95*vbic_rbq'
.ends npn13G2
