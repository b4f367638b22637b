# the block: base and collector lines of spirals around a channel of gain cells, with the
# terminations, bias, padding and dc blocks placed around them
source layout/common.tcl

source lib/hoads/netlist.tcl
source build/size/sizes.tcl

set cell distributed_lna
set parts {gain_cell line_half line_full dc_block gate_termination drain_termination bias}

# a padding below the smallest cap_cmim is left out of the sizing, and so of the block
set pads {}
foreach {pad line} {pad_collector d pad_base b} {
    if {[dict get $sizes $pad] >= [hoads::netlist::mim_least]} {
        lappend parts $pad
        lappend pads $line
    }
}

lassign [hoads::netlist::rppd_size [dict get $sizes input_damping] [dict get $sizes damping_width]] damp_w damp_l
lassign [hoads::netlist::mim [dict get $sizes input_damping_cap]] cdi_side cdi_units
if {$cdi_units != 1} {
    error "the capacitor across Lb1 needs $cdi_units cap_cmim units, and the block draws one"
}

pcells $cell [list \
    damp_rppd rppd [list w ${damp_w}u l ${damp_l}u b 0] \
    damp_mim cmim [list w ${cdi_side}u l ${cdi_side}u] \
    damp_mid via_stack {b_layer Metal1 t_layer Metal5 vn_columns 4 vn_rows 3} \
    damp_low via_stack {b_layer Metal1 t_layer Metal2 vn_columns 4 vn_rows 2} \
    damp_far via_stack {b_layer Metal2 t_layer TopMetal1 vn_columns 4 vn_rows 4 vt1_columns 2 vt1_rows 2} \
    strip_stack via_stack [wide_stack 18] \
    sub_stack via_stack {b_layer Metal1 t_layer Metal5 vn_columns 4 vn_rows 4} \
    ground_stack via_stack {b_layer Metal2 t_layer Metal5 vn_columns 10 vn_rows 9} \
    casc_stack via_stack [wide_stack 4] \
    metal3_top via_stack {b_layer Metal3 t_layer TopMetal1 vn_columns 6 vn_rows 6 vt1_columns 3 vt1_rows 3} \
    block_stack via_stack {b_layer Metal5 t_layer TopMetal1 vt1_columns 14 vt1_rows 3} \
    ref_row via_stack {b_layer Metal2 t_layer Metal4 vn_columns 48 vn_rows 1} \
    ref_top via_stack {b_layer Metal4 t_layer TopMetal1 vn_columns 8 vn_rows 6 vt1_columns 3 vt1_rows 3} \
    line_pin via_stack {b_layer Metal1 t_layer Metal4 vn_columns 4 vn_rows 1} \
    line_top via_stack {b_layer Metal4 t_layer TopMetal1 vn_columns 6 vn_rows 6 vt1_columns 3 vt1_rows 3} \
    vcc_pin via_stack {b_layer Metal2 t_layer Metal3 vn_columns 3 vn_rows 3} ]

gds readonly true
foreach part $parts {
    gds read build/gds/$part.gds
}

start $cell

proc extent {child} {
    box 0 0 0 0
    getcell $child child 0 0 parent 0 0
    set values [box values]
    delete
    return $values
}

proc port_box {instance port} {
    lrange [instance_port $instance $port] 1 end
}

# A net label of the block sits inside its wire, never on a corner: the extraction puts a port
# of its own at magic's node for the net, which is a tile corner, and two names at one point
# leave the network with only one of them.
proc mark {name layer x y} {
    net $name $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# spirals
# Both lines take the same centres, 25 um apart at the outer edges. The collector line stands
# upright above the channel and the base line hangs upside down below it.
set gap 25.0
set half_radius [lindex [extent line_half] 2]
set full_radius [lindex [extent line_full] 2]
set centre(1) 0.0
set centre(2) [expr {$half_radius + $gap + $full_radius}]
set centre(3) [expr {2 * $centre(2)}]
set lead 8.0
set trunk_low 26.0
set trunk_high [expr {$trunk_low + $lead}]
set spiral_y [expr {$trunk_high + $lead}]

foreach section {1 2 3} child {line_half line_full line_half} {
    place XLd$section $child $centre($section) $spiral_y
    place XLb$section $child $centre($section) [expr {-$spiral_y}] v
}

# line trunks
foreach {line bottom top} [list d $trunk_low $trunk_high b [expr {-$trunk_high}] [expr {-$trunk_low}]] {
    foreach section {1 2} {
        set next [expr {$section + 1}]
        set left [lindex [port_box XL$line$section LB] 0]
        set right [lindex [port_box XL$line$next LA] 2]
        rect metal6 $left $bottom $right $top
        mark $line$section metal6 [expr {$left + 2}] [expr {($bottom + $top) / 2.0}]
        set trunk($line$section) [list $left $right]
    }
}

# spiral substrate ties down to the ground plane
# The plane fills the lower half of the channel only, so that the casc bus on TopMetal1 can
# come down to the gain cells beside it. Everything above reaches it on Metal5 straps.
set plane_low -24.0
set plane_high -0.5
foreach section {1 2 3} {
    set x $centre($section)
    foreach line {d b} sign {1 -1} {
        lassign [port_box XL$line$section sub] x1 y1 x2 y2
        set stack_y [expr {$sign * 21.5}]
        rect metal1 $x1 [expr {min($y1, $stack_y)}] $x2 [expr {max($y2, $stack_y)}]
        place sub_$line$section sub_stack $x $stack_y
        if {$sign > 0} {
            rect metal5 [expr {$x - 1.5}] [expr {$plane_high - 1.0}] [expr {$x + 1.5}] [expr {$stack_y + 0.76}]
        }
    }
}

# gain cells
set cell_y -4.45
set bus_low 0.0
set bus_high 10.0
set cell_pitch 31.0
set strip_middle 8.325
foreach section {1 2} {
    lassign $trunk(d$section) left right
    set middle [expr {($left + $right) / 2.0}]
    set first [expr {$middle - $cell_pitch / 2.0 - $strip_middle}]
    foreach unit {1 2} {
        set x [expr {$first + ($unit - 1) * $cell_pitch}]
        set instance Xcell${section}_$unit
        place $instance gain_cell $x $cell_y
        lassign [port_box $instance in] x1 y1 x2 y2
        rect metal1 $x1 [expr {-$trunk_high + 2.5}] $x2 $y1
        place in_$instance strip_stack [expr {($x1 + $x2) / 2.0}] [expr {-($trunk_low + $trunk_high) / 2.0}]
        lassign [port_box $instance out] x1 y1 x2 y2
        rect metal1 $x1 $y2 $x2 [expr {$trunk_high - 2.5}]
        place out_$instance strip_stack [expr {($x1 + $x2) / 2.0}] [expr {($trunk_low + $trunk_high) / 2.0}]

        # ground plate down to the plane, cascode base plate up to the casc bus
        # The ground plate grows down beside the input strip, so that its stack can be nine
        # rows deep.
        lassign [port_box $instance vss] x1 y1 x2 y2
        rect metal2 $x1 [expr {$cell_y - 4.6}] [expr {$x - 1.2}] $y2
        place vss_$instance ground_stack [expr {$x - 3.6}] [expr {$cell_y - 1.9}]
        lassign [port_box $instance casc] x1 y1 x2 y2
        place casc_$instance casc_stack [expr {$x2 - 2.275}] [expr {($y1 + $y2) / 2.0}]
        set casc_right $x2
    }
}

# padding of the inner line nodes, in the gaps between the spirals
# The outer edge of each pad, which its bottom plate strap follows, stays this far from the
# middle of the gap whatever the pad's size, because the strap must clear the cells' stacks.
set reach(d) 8.095
set reach(b) 6.865
foreach {line pad} {d pad_collector b pad_base} {
    if {$line in $pads} {
        lassign [hoads::netlist::mim [dict get $sizes $pad]] side units
        set width($line) [expr {($units - 1) * ($side + 2.5) + $side}]
    }
}
set radius(1) $half_radius
set radius(2) $full_radius
set radius(3) $half_radius
foreach section {1 2} {
    set next [expr {$section + 1}]
    set middle [expr {($centre($section) + $radius($section) + $centre($next) - $radius($next)) / 2.0}]
    set placed {}
    foreach {line y orientation sign} [list d [expr {$trunk_high + 7.0}] 0 1 b [expr {-$trunk_high - 7.0}] v -1] {
        if {$line ni $pads} {
            continue
        }
        set x [expr {$section == 1 ? $middle - $reach($line) : $middle + $reach($line) - $width($line)}]
        place XCp$line$section [expr {$line eq "d" ? "pad_collector" : "pad_base"}] $x $y $orientation
        lappend placed XCp$line$section $sign
    }

    # Each bottom plate reaches the plane beside its pad, on the side away from the gain
    # cells, so that the strap stays clear of their strip stacks under the trunk.
    foreach {instance sign} $placed {
        lassign [port_box $instance b] x1 y1 x2 y2
        if {$section == 1} {
            set strap [list [expr {$x1 - 2.6}] [expr {$x1 + 0.4}]]
        } else {
            set strap [list [expr {$x2 - 0.2}] [expr {$x2 + 2.8}]]
        }
        set far [expr {$sign > 0 ? $y2 : $y1}]
        set near [expr {$sign > 0 ? $plane_high - 1.0 : -20.0}]
        rect metal5 [lindex $strap 0] [expr {min($far, $near)}] [lindex $strap 1] [expr {max($far, $near)}]
    }
}

# drain termination, turned left to right left of Ld1
# Its line port is reached between its vcc rail and the strap of its decoupling, which leave
# TopMetal1 room only from 1.61 um to 4.87 um above its origin.
set feed_x -106.0
set feed_y 24.5
place Xfeed drain_termination $feed_x $feed_y h
lassign [port_box Xfeed line] x1 y1 x2 y2
set clear [expr {$feed_x + 1.7}]
rect metal6 $x1 [expr {$feed_y + 1.62}] $clear [expr {$feed_y + 4.86}]
set d0_right [lindex [port_box XLd1 LA] 2]
rect metal6 $clear $trunk_low $d0_right $trunk_high
mark d0 metal6 [expr {$d0_right - 2}] [expr {($trunk_low + $trunk_high) / 2.0}]
lassign [port_box Xfeed vcc] x1 y1 x2 y2
pin vcc metal6 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] [expr {$y1 + 2}]

# collector dc block right of Ld3
set d3_left [lindex [port_box XLd3 LB] 0]
set cout_x [expr {$centre(3) + $half_radius + 6.4}]
place XCout dc_block $cout_x [expr {$trunk_high + 7.0}]
lassign [port_box XCout a] x1 y1 x2 y2
rect metal6 $d3_left $trunk_low $x2 $trunk_high
mark d3 metal6 [expr {$d3_left + 2}] [expr {($trunk_low + $trunk_high) / 2.0}]
lassign [port_box XCout b] x1 y1 x2 y2
pin out metal5 $x1 $y1 $x2 $y2

# gate termination upside down at the end of the base line, Lg1 25 um right of Lb3
set lg1_radius [expr {-[lindex [extent gate_termination] 0]}]
set gate_x [expr {$centre(3) + $half_radius + $gap + $lg1_radius}]
# its line lead is 8.5 um long
place Xgate gate_termination $gate_x [expr {-$trunk_high - 8.5}] v
set b3_left [lindex [port_box XLb3 LB] 0]
lassign [port_box Xgate line] x1 y1 x2 y2
rect metal6 $b3_left [expr {-$trunk_high}] $x2 [expr {-$trunk_low}]
mark b3 metal6 [expr {$b3_left + 2}] [expr {-($trunk_low + $trunk_high) / 2.0}]

# input dc block left of Lb1, its bottom plate up to b0 through a TopVia1 row
set cin_x -145.0
set cin_y -92.0
place XCin dc_block $cin_x $cin_y
lassign [port_box XCin a] x1 y1 x2 y2
pin in metal6 $x1 $y1 $x2 $y2
set b0_left -110.0
set b0_right [lindex [port_box XLb1 LA] 2]
lassign [port_box XCin b] x1 y1 x2 y2
rect metal5 $b0_left $y1 [expr {$b0_left + 14}] -29.0
place b0_stack block_stack [expr {$b0_left + 7}] -31.5
rect metal6 $b0_left [expr {-$trunk_high}] $b0_right [expr {-$trunk_low}]
mark b0 metal6 [expr {$b0_right - 2}] [expr {-($trunk_low + $trunk_high) / 2.0}]

# damping across Lb1: the resistor left of its leads under the b0 trunk, and its capacitor further
# left, above the spiral's outline, its top plate up to the b0 trunk on TopMetal1
# The resistor's upper head goes up to a stack under the trunk and on Metal5 to the capacitor's
# bottom plate, and its lower head reaches b1 on Metal2 under both leads and the substrate strip,
# right of LB.
set damp_x -20.0
set damp_y -37.5
place XRdi damp_rppd $damp_x $damp_y
set damp_middle [expr {$damp_x + $damp_w / 2.0}]
rect metal1 [expr {$damp_x + 0.02}] [expr {$damp_y + $damp_l}] [expr {$damp_x + $damp_w - 0.02}] -30.0
place damp_bdamp damp_mid $damp_middle -31.0
set cdi_x -80.0
set cdi_y [expr {-37.0 - $cdi_side}]
place XCdi damp_mim $cdi_x $cdi_y
rect metal6 [expr {$cdi_x + 2}] [expr {$cdi_y + $cdi_side - 2}] [expr {$cdi_x + $cdi_side - 2}] -33.0
set cdi_right [expr {$cdi_x + $cdi_side}]
rect metal5 [expr {$cdi_right - 1.5}] [expr {$cdi_y + 1.0}] [expr {$cdi_right + 2.0}] -29.5
rect metal5 [expr {$cdi_right - 1.5}] -32.5 [expr {$damp_middle + 1.5}] -29.5
mark bdamp metal5 [expr {$cdi_right + 10.0}] -31.0
rect metal1 [expr {$damp_x + 0.02}] -40.0 [expr {$damp_x + $damp_w - 0.02}] $damp_y
place damp_b1_low damp_low $damp_middle -39.2
set far_x 14.0
rect metal2 [expr {$damp_middle - 1.0}] -40.0 [expr {$far_x + 1.0}] -38.4
rect metal2 [expr {$far_x - 1.0}] -40.0 [expr {$far_x + 1.0}] -30.0
place damp_b1 damp_far $far_x -31.0

# bias, turned left to right below the drain termination, its core towards the channel
set bias_x -160.0
set bias_y -101.27
place Xbias bias $bias_x $bias_y h

# bias ref: a via row along the ref track, Metal4 out of the core, then TopMetal1 through the
# channel to the decoupling strap of the gate termination
# Its TopMetal1 stays 10 um wide, because the base current of the line flows in it.
lassign [port_box Xbias ref] x1 y1 x2 y2
set ref_y [expr {($y1 + $y2) / 2.0}]
place ref_row ref_row [expr {$x1 + 12.0}] $ref_y
rect metal4 $x1 [expr {$ref_y - 1.45}] [expr {$bias_x + 8.0}] [expr {$ref_y + 1.55}]
place ref_top ref_top [expr {$bias_x + 6.0}] [expr {$ref_y + 0.05}]
set ref_low -24.0
set ref_high -14.0
rect metal6 [expr {$bias_x + 2.0}] [expr {$ref_y - 1.5}] [expr {$bias_x + 14.0}] $ref_high
# the decoupling of the gate termination starts 80 um left of its origin
set gate_left [expr {$gate_x - 80.0}]
rect metal6 [expr {$bias_x + 2.0}] $ref_low [expr {$gate_left + 7.0}] $ref_high
mark t2 metal6 [expr {$bias_x + 8.0}] [expr {($ref_low + $ref_high) / 2.0}]

# bias casc: TopMetal1 off the bias riser and along the channel over every cell
# TopMetal1 keeps the bus near 1 ohm, because resistance in the common-base devices' base
# works against stability, and their only decoupling sits in the bias.
lassign [port_box Xbias casc] x1 y1 x2 y2
set casc_left -140.0
rect metal6 $x1 -11.0 [expr {$casc_left + 10.0}] -8.0
rect metal6 $casc_left -11.0 [expr {$casc_left + 10.0}] $bus_high
rect metal6 $casc_left $bus_low $casc_right $bus_high
mark casc metal6 [expr {$casc_left + 5.0}] [expr {($bus_low + $bus_high) / 2.0}]

# bias line: Metal4 from the resistor head to a stack under the d0 trunk
lassign [port_box Xbias line] x1 y1 x2 y2
set line_y [expr {($y1 + $y2) / 2.0}]
place line_pin line_pin [expr {($x1 + $x2) / 2.0}] $line_y
set line_x -102.0
rect metal4 [expr {$x1 - 0.2}] [expr {$line_y - 0.75}] [expr {$line_x + 2.0}] [expr {$line_y + 0.75}]
rect metal4 [expr {$line_x - 2.0}] [expr {$line_y - 0.75}] [expr {$line_x + 2.0}] 31.5
place line_top line_top $line_x 30.0

# bias vcc: Metal3 up from the supply track to a stack under the vcc rail of the drain termination
lassign [port_box Xbias vcc] x1 y1 x2 y2
place vcc_pin vcc_pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
rect metal3 $x1 $y1 [expr {$x2 + 4.0}] $y2
rect metal3 [expr {$x2}] $y1 [expr {$x2 + 4.0}] 18.5
place vcc_top metal3_top [expr {$x2 + 2.0}] 16.0

# ground plane in the lower half of the channel
# It stays below the via stacks of the drain termination on the left, and reaches the bottom
# plates of the gate termination on the right.
rect metal5 -140.0 $plane_low [expr {$gate_left + 2.0}] $plane_high
lassign [port_box Xgate vss] x1 y1 x2 y2
rect metal5 $x1 [expr {$plane_high - 1.0}] [expr {$x1 + 5.8}] $y2
# the vss port sits in the plane between the two sections, so that both pairs of cells see
# about the same ground resistance
pin vss metal5 [expr {$centre(2) - 3.0}] $plane_low [expr {$centre(2) + 3.0}] [expr {$plane_low + 4}]

# bias and drain termination ground: a strap from the ground riser of the bias to the plane,
# and a column up through the core to the bottom plates of the drain termination
lassign [port_box Xbias vss] x1 y1 x2 y2
rect metal5 $x1 [expr {min($y1, $plane_low)}] $x2 [expr {max($y2, -16.0)}]
rect metal5 $x1 $plane_low -139.0 -16.0
rect metal5 [expr {$x1 - 1.5}] $plane_low [expr {$x2 + 1.5}] 38.0

# devices of the parts
instance_record XCin {a in b b0}
instance_record XLb1 {LA b0 LB b1 sub vss}
instance_record XLb2 {LA b1 LB b2 sub vss}
instance_record XLb3 {LA b2 LB b3 sub vss}
device XRdi b1 bdamp vss rppd w=${damp_w}u l=${damp_l}u b=0
rppd_points XRdi $damp_x $damp_y $damp_w $damp_l
device XCdi b0 bdamp cap_cmim w=${cdi_side}u l=${cdi_side}u
cmim_points XCdi $cdi_x $cdi_y $cdi_side $cdi_side
if {"b" in $pads} {
    instance_record XCpb1 {a b1 b vss}
    instance_record XCpb2 {a b2 b vss}
}
instance_record Xgate {line b3 ref t2 vss vss}
foreach instance {Xcell1_1 Xcell1_2} {
    instance_record $instance {in b1 out d1 casc casc vss vss}
}
foreach instance {Xcell2_1 Xcell2_2} {
    instance_record $instance {in b2 out d2 casc casc vss vss}
}
instance_record Xfeed {line d0 vcc vcc vss vss}
instance_record XLd1 {LA d0 LB d1 sub vss}
instance_record XLd2 {LA d1 LB d2 sub vss}
instance_record XLd3 {LA d2 LB d3 sub vss}
if {"d" in $pads} {
    instance_record XCpd1 {a d1 b vss}
    instance_record XCpd2 {a d2 b vss}
}
instance_record XCout {a d3 b out}
instance_record Xbias {vcc vcc vss vss ref t2 line d0 casc casc}

finish $cell
