# the collector padding of the block from the sizing: cap_cmim units on their damping resistor
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl

# a padding that the sizing leaves out is drawn at the least size, so that the cell still builds;
# the block does not place it
set cell pad_collector
lassign [hoads::netlist::mim [expr {max([dict get $sizes pad_collector], [hoads::netlist::mim_least])}]] side units
lassign [hoads::netlist::rppd_size [dict get $sizes pad_damping] [dict get $sizes resistor_width]] res_w res_l
set columns [expr {int(($res_w - 1.0) / 0.48) + 1}]

pcells $cell [list \
    unit_mim cmim [list w ${side}u l ${side}u] \
    damp_rppd rppd [list w ${res_w}u l ${res_l}u b 0] \
    stack_head via_stack [list b_layer Metal1 t_layer Metal5 vn_columns $columns vn_rows 4]]

start $cell

# top plates joined on TopMetal1 along their lower edges
set pitch [expr {$side + 2.5}]
set right [expr {($units - 1) * $pitch + $side}]
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch}]
    place c$unit unit_mim $x 0
    rect metal6 [expr {$x + 2}] -3 [expr {$x + $side - 2}] 2
}
rect metal6 0 -7 $right -3

# bottom plates joined on Metal5 along their upper edges, down to the resistor's lower head
set over [expr {$side + 0.6}]
rect metal5 -0.6 $over [expr {$right + 0.6}] [expr {$over + 4}]
set res_x [expr {($right - $res_w) / 2.0}]
set res_y [expr {$over + 7.0}]
rect metal1 [expr {$res_x + 0.02}] [expr {$over + 0.5}] [expr {$res_x + $res_w - 0.02}] $res_y
place via_plate stack_head [expr {$res_x + $res_w / 2.0}] [expr {$over + 2.0}]
place damp damp_rppd $res_x $res_y

# the upper head up to the vss strip, which reaches past the plates' strip on both sides so that
# the block's strap down to the plane stays clear of it
set head [expr {$res_y + $res_l}]
rect metal1 [expr {$res_x + 0.02}] $head [expr {$res_x + $res_w - 0.02}] [expr {$head + 5.0}]
place via_vss stack_head [expr {$res_x + $res_w / 2.0}] [expr {$head + 3.0}]
set strip [expr {$head + 1.0}]
rect metal5 -4.0 $strip [expr {$right + 4.0}] [expr {$strip + 4.0}]

pin a metal6 0 -7 $right -5
pin b metal5 -4.0 [expr {$strip + 2.0}] [expr {$right + 4.0}] [expr {$strip + 4.0}]
net m metal5 -0.6 $over [expr {$right + 0.6}] [expr {$over + 2.0}]

for {set unit 0} {$unit < $units} {incr unit} {
    device XC_$unit a m cap_cmim w=${side}u l=${side}u
    cmim_points XC_$unit [expr {$unit * $pitch}] 0 $side $side
}
device XR m b b rppd w=${res_w}u l=${res_l}u b=0
rppd_points XR $res_x $res_y $res_w $res_l

finish $cell
