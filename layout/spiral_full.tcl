# TopMetal2 spiral of a full line section, ports on TopMetal1 below it
source layout/common.tcl

set cell spiral_full
lassign $spiral_full width space diameter turns
set inductor inductor2_full

pcells $cell [list \
    $inductor inductor2 [list w ${width}u s ${space}u d ${diameter}u nr_r $turns] \
    ptap1_tie ptap1 {} ]

start $cell
place ind $inductor 0 0

foreach port {LA LB} {
    lassign [pcell_pin $cell $inductor $port TopMetal1 0 0] x1 y1 x2 y2
    rect metal6 $x1 -8 $x2 0
    pin $port metal6 $x1 -8 $x2 -6
}

# substrate tie between the leads
place tie ptap1_tie -0.39 -7.0
rect metal1 -0.5 -7.1 0.5 -6.1
pin sub metal1 -0.5 -7.1 0.5 -6.1

device XL1 LA LB sub inductor2 w=${width}u s=${space}u d=${diameter}u nr_r=$turns

finish $cell
