# collector line termination: Rd from vcc, which also feeds the line, and the damped supply decoupling
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl

set cell drain_termination
lassign [hoads::netlist::rppd_size [dict get $sizes rd] [dict get $sizes resistor_width]] rd_w rd_l
lassign [hoads::netlist::rppd_size [dict get $sizes supply_damping] [dict get $sizes resistor_width]] damp_w damp_l
lassign [hoads::netlist::mim [dict get $sizes decouple]] side units

pcells $cell [list \
    rd_rppd rppd [list w ${rd_w}u l ${rd_l}u b 0] \
    damp_rppd rppd [list w ${damp_w}u l ${damp_l}u b 0] \
    vcc_mim cmim [list w ${side}u l ${side}u] \
    stack_top via_stack [wide_stack $damp_w] \
    stack_rd via_stack [wide_stack $rd_w] \
    stack_low via_stack {b_layer Metal1 t_layer Metal5 vn_columns 4 vn_rows 4} \
    ptap1_tie ptap1 {} ]

start $cell

# Rd and the damping resistor share their lower heads on vcc
place rd rd_rppd 0 0
set damp_x [expr {$rd_w + 10.0}]
place damp damp_rppd $damp_x 0
rect metal1 0.02 -3 [expr {$damp_x + $damp_w - 0.02}] 0
place via_vcc_rd stack_rd [expr {$rd_w / 2.0}] -1.5
place via_vcc_damp stack_top [expr {$damp_x + $damp_w / 2.0}] -1.5
rect metal6 0.02 -12 [expr {$damp_x + $damp_w - 0.02}] -0.03

# Rd's upper head is the line end
rect metal1 0.02 $rd_l [expr {$rd_w - 0.02}] [expr {$rd_l + 4}]
place via_line stack_rd [expr {$rd_w / 2.0}] [expr {$rd_l + 1.6}]

# the damping resistor's upper head up to the top plates of the decoupling
set top [expr {$damp_l + 4}]
rect metal1 [expr {$damp_x + 0.02}] $damp_l [expr {$damp_x + $damp_w - 0.02}] $top
set stack_x [expr {$damp_x + $damp_w / 2.0}]
place via_damp stack_top $stack_x [expr {$top - 1.2}]
set pitch [expr {$side + 2.5}]
set base [expr {$top + 8}]
set right [expr {($units - 1) * $pitch + $side}]
rect metal6 [expr {$damp_x + 1}] [expr {$top - 2}] [expr {$damp_x + $damp_w - 1}] [expr {$base - 2}]
rect metal6 0 [expr {$base - 6}] $right [expr {$base - 2}]
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch}]
    place cvcc$unit vcc_mim $x $base
    rect metal6 [expr {$x + 10}] [expr {$base - 3}] [expr {$x + $side - 10}] [expr {$base + 2}]
}

# bottom plates on Metal5 to vss, with the substrate tie
set over [expr {$base + $side + 0.6}]
rect metal5 -0.6 $over [expr {$right + 0.6}] [expr {$over + 4}]
place tie ptap1_tie -10 [expr {$over + 1.6}]
rect metal1 -10.5 [expr {$over + 0.5}] -4 [expr {$over + 3.5}]
place via_vss stack_low -6 [expr {$over + 2}]
rect metal5 -8 $over 0 [expr {$over + 4}]

pin vcc metal6 0.02 -12 [expr {$damp_x + $damp_w - 0.02}] -10
pin line metal6 [expr {$rd_w / 2.0 - 4.41}] [expr {$rd_l + 1.6}] [expr {$rd_w / 2.0 + 4.41}] [expr {$rd_l + 3.07}]
pin vss metal5 -8 $over -4 [expr {$over + 4}]
net damp metal6 0 [expr {$base - 6}] $right [expr {$base - 4}]

device XRd vcc line vss rppd w=${rd_w}u l=${rd_l}u b=0
rppd_points XRd 0 0 $rd_w $rd_l
device XRdamp vcc damp vss rppd w=${damp_w}u l=${damp_l}u b=0
rppd_points XRdamp $damp_x 0 $damp_w $damp_l
for {set unit 0} {$unit < $units} {incr unit} {
    device XCvcc_$unit damp vss cap_cmim w=${side}u l=${side}u
    cmim_points XCvcc_$unit [expr {$unit * $pitch}] $base $side $side
}

finish $cell
