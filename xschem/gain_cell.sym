v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=casc dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {in} -36 -6 0 0 0.2 0.2 {}
T {out} 12 -6 0 0 0.2 0.2 {}
T {casc} 4 -28 0 0 0.2 0.2 {}
T {vss} 4 16 0 0 0.2 0.2 {}
T {@name} -40 -46 0 0 0.2 0.2 {}
T {@symname} -40 34 0 0 0.2 0.2 {}
