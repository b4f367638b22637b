* a flat block as the own extraction writes it
.subckt distributed_lna in out vcc vss
Xbias_XQ1_1 Xbias_core Xbias_core vss vss npn13G2 Nx=1 le=0.9u we=0.07u
Xbias_XQ2_1 Xbias_gate Xbias_core Xbias_tail vss npn13G2 Nx=10 le=0.9u we=0.07u
Xbias_XQa_1 Xbias_ca Xbias_x Xbias_tailc vss npn13G2 Nx=1 le=0.9u we=0.07u
Xbias_XQref t2 t2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
Xbias_XMn1_1 Xbias_nref Xbias_nref vss vss sg13_lv_nmos w=4u l=4u ng=1
Xbias_XM3_1 Xbias_drop3 Xbias_drive vcc vcc sg13_lv_pmos w=4u l=2u ng=1
Xbias_XRp Xbias_tail vss vss rppd w=2u l=15.59u b=0
Xcell1_1_XQ1 mid b1 vss vss npn13G2 Nx=10 le=0.9u we=0.07u
Xbias_XQs Xbias_gate Xbias_start Xbias_kick vss npn13G2 Nx=1 le=0.9u we=0.07u
XCin_XC_0 in b0 cap_cmim w=52.33u l=52.33u
RX1 a b 0.5
.ends
