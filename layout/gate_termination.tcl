# gate termination: Lg1 beside Rg1 from the base line, then Rg2 to the bias node and its decoupling
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl

set cell gate_termination
lassign [dict get $sizes lg1] width space diameter turns
lassign [hoads::netlist::rppd_size [dict get $sizes rg1] [dict get $sizes resistor_width]] rg1_w rg1_l
lassign [hoads::netlist::rppd_size [dict get $sizes rg2] [dict get $sizes resistor_width]] rg2_w rg2_l
lassign [hoads::netlist::mim [dict get $sizes termination_decouple]] side units
if {$rg1_w != 10 || $rg2_w != 10} {
    error "the layout draws 10 um wide resistors, not $rg1_w um and $rg2_w um"
}

pcells $cell [list \
    inductor2_lg1 inductor2 [list w ${width}u s ${space}u d ${diameter}u nr_r $turns] \
    rg1_rppd rppd [list w ${rg1_w}u l ${rg1_l}u b 0] \
    rg2_rppd rppd [list w ${rg2_w}u l ${rg2_l}u b 0] \
    ct_mim cmim [list w ${side}u l ${side}u] \
    stack_top via_stack [wide_stack $rg1_w] \
    stack_low via_stack {b_layer Metal1 t_layer Metal5 vn_columns 4 vn_rows 4} \
    ptap1_tie ptap1 {} ]

start $cell

# Lg1, its leads down on TopMetal1
place lg1 inductor2_lg1 0 0
rect metal6 -9.05 -8.5 -1.05 0
rect metal6 1.05 -16 9.05 0
net tap metal6 1.05 -16 9.05 -14

# Rg1 between the leads: its upper head to LA, its lower head to LB
place rg1 rg1_rppd -5 -12
rect metal1 -8 [expr {-12 + $rg1_l}] 4.98 -6.0
place via_line stack_top -5.4 -7.5
rect metal1 -4.98 -14.31 24.98 -12.0
rect metal1 5.4 -14.31 24.98 -6.5
place via_tap stack_top 5.4 -13.2

# Rg2 from the tap down to the bias node
place rg2 rg2_rppd 15 [expr {-14.31 - $rg2_l}]
rect metal1 15.02 -19 24.98 [expr {-14.31 - $rg2_l}]
place via_ref stack_top 20 -17.6
rect metal6 16 -30 24 -16.7

# decoupling: top plates on TopMetal1 to the bias node, bottom plates on Metal5 to vss
set pitch [expr {$side + 2.5}]
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {-80 + $unit * $pitch}]
    place ct$unit ct_mim $x [expr {-32 - $side - 1.0}]
    rect metal6 [expr {$x + 10}] -34 [expr {$x + $side - 10}] -26
}
set right [expr {-80 + ($units - 1) * $pitch + $side}]
rect metal6 -80 -30 $right -26
set bottom [expr {-32 - $side - 1.0}]
rect metal5 -80.6 [expr {$bottom - 4}] [expr {$right + 0.6}] $bottom

# substrate tie to the Metal5 ground
place tie ptap1_tie -90 [expr {$bottom - 2.4}]
rect metal1 -90.5 [expr {$bottom - 3.5}] -84 [expr {$bottom - 0.5}]
place via_vss stack_low -86 [expr {$bottom - 2}]
rect metal5 -88 [expr {$bottom - 4}] -80 $bottom

pin line metal6 -9.05 -8.5 -1.05 -6.5
pin ref metal6 16 -30 24 -28
pin vss metal5 -88 [expr {$bottom - 4}] -84 $bottom

device XLg1 line tap vss inductor2 w=${width}u s=${space}u d=${diameter}u nr_r=$turns
device XRg1 tap line vss rppd w=${rg1_w}u l=${rg1_l}u b=0
rppd_points XRg1 -5 -12 $rg1_w $rg1_l
device XRg2 ref tap vss rppd w=${rg2_w}u l=${rg2_l}u b=0
rppd_points XRg2 15 [expr {-14.31 - $rg2_l}] $rg2_w $rg2_l
for {set unit 0} {$unit < $units} {incr unit} {
    device XCt_$unit ref vss cap_cmim w=${side}u l=${side}u
    cmim_points XCt_$unit [expr {-80 + $unit * $pitch}] $bottom $side $side
}

finish $cell
