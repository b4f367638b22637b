v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 120 2 0 {name=p1 lab=in}
C {devices/iopin.sym} 20 -30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -20 0 2 0 {name=p3 lab=casc}
C {devices/iopin.sym} 20 150 0 0 {name=p4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 90 2 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 2 0 {name=l4 sig_type=std_logic lab=vss}
