* lumped pi model of the TopMetal2 octagonal spiral drawn by the inductor2
* PCell of SG13_dev, in the PCell's own parameters (metres)
*
* Process figures, SG13G2 Process Specification Rev. 1.2:
*   RSTM2 11 mOhm/sq and TC1RSTM2 3800 ppm/K, section 2.13
*   RSBLK 50 Ohm cm (0.5 Ohm m) substrate resistivity, section 2.13
*   TTM2 3000 nm TopMetal2 thickness, section 2.16
*   Si bulk 750 um thick, Fig. 1.1.2 in section 1.1
* Capacitance coefficients, SG13G2 Magic technology file, extract section,
* nominal variant, type metal7 (TopMetal2):
*   defaultareacap 3.233 aF/um^2 = 3.233e-6 F/m^2
*   defaultperimeter 31.175 aF/um = 31.175e-12 F/m
*   defaultsidewall 227.323 1.893, which Magic applies per unit edge length as
*     227.323 aF/(gap/um + 1.893), so 227.323e-18 F/(gap + 1.893u) per metre
*   defaultoverlap over metal6 (TopMetal1) 12.965 aF/um^2 = 12.965e-6 F/m^2,
*     next to CATOPMET2 13 aF/um^2 in section 2.17 of the specification
*
* The series resistance is fixed at its 6 GHz value, the middle of the band,
* so the model overstates the loss at lower frequencies. The 30 um feed lines
* of the PCell are not part of the model.

.subckt inductor2 LA LB sub w=5u s=2.1u d=60u nr_r=2 shunt=1

* geometry
.param pitch = {2*(s + w + 10n)}
.param outer = {d + 2*w + (nr_r - 1)*pitch}
.param average = {(outer + d)/2}
.param fill = {(outer - d)/(outer + d)}
.param track = {3.3137085*(nr_r*(d + w) + pitch*nr_r*(nr_r - 1)/2)}

* modified Wheeler, octagon
.param lseries = {2.25*1.2566370614e-6*nr_r*nr_r*average/(1 + 3.55*fill)}

* skin effect at 6 GHz
.param depth = {sqrt(11m*3u/(3.14159265*6g*1.2566370614e-6))}
.param skin = {3u/(depth*(1 - exp(-3u/depth)))}
.param rseries = {11m*track/w*skin}

* interwinding capacitance
* Adjacent turns differ by about 1/nr_r of the terminal voltage, so their
* sidewall capacitance appears between LA and LB divided by nr_r^2. The
* underpass counts nr_r-1 crossovers and the two feeds under the outer turns,
* each overlapping w^2, at the full terminal voltage.
.param gap = {s + 10n}
.param pairs = {3.3137085*((nr_r - 1)*(d + 2*w + gap) + pitch*(nr_r - 1)*(nr_r - 2)/2)}
.param cturns = {227.323e-18/(gap + 1.893u)*pairs/(nr_r*nr_r)}
.param cunder = {12.965e-6*3*(nr_r - 1)*w*w}

L1 LA mid {lseries}
R1 mid LB r={rseries} tc1=3.8m
C1 LA LB {cturns + cunder}
XA LA sub spiral_shunt w={w} s={s} d={d} nr_r={nr_r} shunt={shunt}
XB LB sub spiral_shunt w={w} s={s} d={d} nr_r={nr_r} shunt={shunt}
.ends inductor2

* one end's shunt branch: half the oxide capacitance to an internal node, then
* the substrate as R parallel C to sub
*
* The oxide capacitance is that of a solid octagonal annulus from d to outer,
* with the perimeter coefficient on its outer and inner rims only. The 2.1 um
* gaps are narrow against the oxide under TopMetal2 (about 10.7 um from the
* area coefficient), so the fringe of the inner edges ends on the next turn
* and the substrate sees the annulus. An octagon of width D across flats has
* area 2(sqrt 2 - 1) D^2 and perimeter 8(sqrt 2 - 1) D.
*
* The wafer is thick compared with the spiral, so the substrate is taken as a
* half-space under a disk of diameter outer, with spreading resistance
* rho/(2 outer) and capacitance 2 eps outer, half of the conductance and of the
* capacitance at each end. The 3.75 um epitaxial layer is neglected, and the
* substrate resistance has no temperature coefficient.
.subckt spiral_shunt a sub w=5u s=2.1u d=60u nr_r=2 shunt=1
.param pitch = {2*(s + w + 10n)}
.param outer = {d + 2*w + (nr_r - 1)*pitch}
.param annulus = {0.82842712*(outer*outer - d*d)}
.param rims = {3.3137085*(outer + d)}
.param coxide = {shunt*(3.233e-6*annulus + 31.175e-12*rims)/2}
.param rsubstrate = {0.5/outer}
.param csubstrate = {11.9*8.8541878e-12*outer}

C1 a body {coxide}
R1 body sub {rsubstrate}
C2 body sub {csubstrate}
.ends spiral_shunt
