# bias: PTAT core, lv PMOS mirror, start-up, HBT reference and cascode base divider
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl

set cell bias
set bias [dict get $sizes bias]
set nx_ref [dict get $sizes nx_ref]

proc microns {name text} {
    if {![regexp {^([0-9]*\.?[0-9]+)u$} $text -> value]} {
        error "bias: $name $text is not a length in um"
    }
    return $value
}

proc count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "bias: $name $value is not a positive count"
    }
    return $value
}

# a square cut box around a middle point
proc cut {layer x y width {height {}}} {
    if {$height eq {}} {
        set height $width
    }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# sizes
set mos_w [microns pmos_w [dict get $bias pmos_w]]
set mos_l [microns pmos_l [dict get $bias pmos_l]]
set core_units [count core_units [dict get $bias core_units]]
set reference_units [count reference_units [dict get $bias reference_units]]
set nx_ref [count nx_ref $nx_ref]
foreach {name value} [list pmos_w $mos_w pmos_l $mos_l] {
    if {$value < 0.3 || abs($value * 100 - round($value * 100)) > 1e-6} {
        error "bias: $name ${value}u must be at least 0.3 um and a multiple of 10 nm"
    }
}
lassign [hoads::netlist::mim [dict get $sizes decouple]] side units
set side [format %.2f $side]

# resistors of the row, left to right: name, value, least width, lower net, upper net
set row {
    Re  start_emitter 0.5 vss   kick
    Rst start         0.5 start vcc
    Rs2 core_drop     1   core  drop2
    Rp  ptat          2   vss   tail
    Rs3 reference_drop 2  ref   drop3
    R4  stack_feed    2   stack vcc
    R2  divider       2   stack casc
    R3  divider       2   line  casc
}
foreach {name key least lower upper} $row {
    lassign [hoads::netlist::rppd_size [dict get $bias $key] $least] width length
    dict set resistor $name [dict create w $width l $length lower $lower upper $upper]
}

set devices [list \
    mos_unit pmos [list w ${mos_w}u l ${mos_l}u ng 1] \
    casc_mim cmim [list w ${side}u l ${side}u] \
    well_tap ntap1 {w 1u l 1u} \
    substrate_tap ptap1 {} \
    stack_top via_stack {b_layer Metal1 t_layer TopMetal1 vn_columns 4 vn_rows 4} \
    stack_m1m5 via_stack {b_layer Metal1 t_layer Metal5 vn_columns 2 vn_rows 2} \
    stack_m2m5 via_stack {b_layer Metal2 t_layer Metal5 vn_columns 6 vn_rows 2}]
foreach nx [lsort -unique -integer [list 1 4 8 $nx_ref]] {
    lappend devices npn_nx$nx npn13G2 [list Nx $nx]
}
# one PCell for each size, because KLayout hands out one cell for equal parameters
dict for {name values} $resistor {
    set size [string map {. p} "[dict get $values w]x[dict get $values l]"]
    dict set resistor $name pcell rppd_$size
    if {[lsearch -exact $devices rppd_$size] < 0} {
        lappend devices rppd_$size rppd [list w [dict get $values w]u l [dict get $values l]u b 0]
    }
}
pcells $cell $devices

start $cell

# heights
# The resistor row is aligned at its top with the PMOS diffusion, so that every upper
# head meets the supply and drain tracks that run above the mirror.
set track_pitch 1.4
set low(start) [expr {$side + 1.6}]
set low(core) [expr {$low(start) + $track_pitch}]
set low(stack) [expr {$low(core) + $track_pitch}]
set low(ref) [expr {$low(stack) + $track_pitch}]
set low(vss) [expr {$low(ref) + $track_pitch}]
set low_top [expr {$low(vss) + 1.2}]
set hbt_y [expr {$low_top + 3.33 + 0.6}]
set gate_bottom_least [expr {$hbt_y + 3.78 + 4.0}]

# Every lower head but that of Rs2 clears the tracks below the row. Rs2 either hangs
# below them, with its core wire under the shorter resistors, or clears them as well.
set clear_least [expr {$low_top + 1.5 + 0.43}]
set body_top [expr {$gate_bottom_least + 1.6 + $mos_w - 0.43}]
dict for {name values} $resistor {
    set body_top [expr {max($body_top, [dict get $values l])}]
}
foreach name {Rp Rs3 R4 R2 R3} {
    set body_top [expr {max($body_top, $clear_least + [dict get $resistor $name l])}]
}
set core_head [expr {$body_top - [dict get $resistor Rs2 l]}]
set core_under [expr {$core_head - 0.13 < $low(start) - 0.5 && $core_head - 0.43 > 1.5}]
if {!$core_under} {
    set body_top [expr {max($body_top, $clear_least + [dict get $resistor Rs2 l])}]
}
set head_top [expr {$body_top + 0.43}]
set mos_y [expr {$head_top - $mos_w}]
set gate_bottom [expr {$mos_y - 1.6}]
set level(drop3) [list [expr {$head_top + 0.8}] [expr {$head_top + 1.8}]]
set level(drop2) [list [expr {$head_top + 2.4}] [expr {$head_top + 3.4}]]
set level(vcc) [list [expr {$head_top + 4.0}] [expr {$head_top + 6.0}]]
set level(tail) [list [expr {$head_top + 6.6}] [expr {$head_top + 7.4}]]
set level(kick) [list [expr {$head_top + 8.0}] [expr {$head_top + 8.8}]]
foreach net {drop3 drop2 vcc tail kick} {
    lassign $level($net) bottom top
    set middle($net) [expr {($bottom + $top) / 2.0}]
}

# resistor row
set x 0.0
dict for {name values} $resistor {
    dict with values {
        set y [expr {$body_top - $l}]
        place r$name $pcell $x $y
        dict set resistor $name x $x
        dict set resistor $name y $y
        device X$name $lower $upper vss rppd w=${w}u l=${l}u b=0
        rppd_points X$name $x $y $w $l
        set x [expr {$x + $w + 2.0}]
    }
}
set row_right [expr {$x - 2.0}]

proc head {name end} {
    global resistor
    dict with resistor $name {
        set left [expr {$x + 0.02}]
        set right [expr {$x + $w - 0.02}]
        if {$end eq "lower"} {
            return [list $left [expr {$y - 0.43}] $right [expr {$y - 0.13}]]
        }
        return [list $left [expr {$y + $l + 0.13}] $right [expr {$y + $l + 0.43}]]
    }
}

# an upper head up to its track above the row
proc riser {name net} {
    global level middle
    lassign [head $name upper] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [lindex $level($net) 1]
    rect via1 [expr {$x1 + 0.07}] [expr {$middle($net) - 0.25}] [expr {$x2 - 0.07}] [expr {$middle($net) + 0.25}]
}

# a lower head down to its track below the row
proc drop {name net} {
    global low
    lassign [head $name lower] x1 y1 x2 y2
    rect metal1 $x1 $low($net) $x2 $y2
    set middle [expr {$low($net) + 0.4}]
    rect via1 [expr {$x1 + 0.07}] [expr {$middle - 0.2}] [expr {$x2 - 0.07}] [expr {$middle + 0.2}]
}

foreach {name net} {Re kick Rst vcc Rs2 drop2 Rp tail Rs3 drop3 R4 vcc} {
    riser $name $net
}
foreach {name net} {Rp vss Rs3 ref R4 stack R2 stack} {
    drop $name $net
}

# channel between the row and the strip
set channel [expr {$row_right + 1.5}]
set strip [expr {$channel + 6.5}]
set mim_x [expr {$strip + 1.5}]
set start_x [expr {$channel + 0.5}]
set core_x [expr {$channel + 2.1}]
set casc_x [expr {$channel + 4.4}]

# Re to the Metal5 ground at the bottom, with a substrate tie
lassign [head Re lower] x1 y1 x2 y2
rect metal1 -0.3 -3.3 [expr {$x2 + 0.3}] $y2
place vss_low stack_m1m5 [expr {($x1 + $x2) / 2.0}] -2.6
place tie_low substrate_tap -2.3 -3.0
rect metal1 -2.4 -3.3 0.0 -2.0

# start from the lower head of Rst along the bottom, then up the channel
lassign [head Rst lower] x1 y1 x2 y2
rect metal1 [expr {$x1 - 0.1}] -1.7 [expr {$x2 + 0.1}] $y2
cut via1 [expr {($x1 + $x2) / 2.0}] -1.2 0.28 0.4
rect metal2 [expr {$x1 - 0.1}] -1.6 [expr {$start_x + 0.5}] -0.8
cut via2 $start_x -1.2 0.5
rect metal3 [expr {$start_x - 0.5}] -1.6 [expr {$start_x + 0.5}] [expr {$low(start) + 0.8}]
cut via2 $start_x [expr {$low(start) + 0.4}] 0.5

# core from the lower head of Rs2
lassign [head Rs2 lower] x1 y1 x2 y2
if {$core_under} {
    set core_y [expr {$y1 - 0.4}]
    rect metal1 $x1 [expr {$core_y - 0.4}] $x2 $y2
    cut via1 [expr {($x1 + $x2) / 2.0}] $core_y [expr {$x2 - $x1 - 0.14}] 0.4
    rect metal2 $x1 [expr {$core_y - 0.4}] [expr {$core_x + 0.5}] [expr {$core_y + 0.4}]
    cut via2 $core_x $core_y 0.5
    rect metal3 [expr {$core_x - 0.5}] [expr {$core_y - 0.4}] [expr {$core_x + 0.5}] [expr {$low(core) + 0.8}]
    cut via2 $core_x [expr {$low(core) + 0.4}] 0.5
    set core_left [expr {$core_x - 0.5}]
} else {
    drop Rs2 core
    set core_left $x1
}

# the line port on the lower head of R3
lassign [head R3 lower] x1 y1 x2 y2
rect metal1 $x1 [expr {$y1 - 1.0}] $x2 $y2

# casc: the upper heads of R2 and R3 joined, down the channel to the stack
lassign [head R2 upper] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {$casc_x + 0.9}] $y2
rect metal1 [expr {$casc_x - 0.9}] [expr {$body_top - 2.9}] [expr {$casc_x + 0.9}] $y2
place casc_stack stack_top $casc_x [expr {$body_top - 2.0}]

# MIM row, top plates up to the casc bus and bottom plates down to vss
# The PCell's TopMetal1 can stand up to 0.06 um beyond the MIM edge, so the bus keeps
# 2.5 um from the plates.
set mim_pitch [expr {$side + 2.5}]
set mim_right [expr {$mim_x + ($units - 1) * $mim_pitch + $side}]
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$mim_x + $unit * $mim_pitch}]
    place c$unit casc_mim $x 0
    rect metal6 [expr {$x + 2}] [expr {$side - 2}] [expr {$x + $side - 2}] [expr {$side + 2.5}]
    device XCcasc_$unit casc vss cap_cmim w=${side}u l=${side}u
    cmim_points XCcasc_$unit $x 0 $side $side
}
set casc_bus [expr {$side + 2.5}]
rect metal6 [expr {$casc_x - 1.5}] $casc_bus $mim_right [expr {$casc_bus + 4.0}]
rect metal6 [expr {$casc_x - 1.5}] $casc_bus [expr {$casc_x + 1.5}] [expr {$body_top - 1.18}]
rect metal5 -2.5 -4.6 [expr {$mim_x - 0.6}] -2.2
rect metal5 [expr {$mim_x - 0.6}] -4.6 [expr {$mim_right + 0.6}] 0

# Metal5 of the first bottom plate up to the ground track of the strip
rect metal5 [expr {$mim_x + 1.0}] [expr {$side - 1.0}] [expr {$mim_x + 3.0}] $low_top
place vss_strip stack_m2m5 [expr {$mim_x + 2.0}] [expr {$low(vss) + 0.6}]

# HBT row, left to right
set hbt_order [list Qref $nx_ref Qd1 1 Qd2 1 Q1 1 Q2 8 Qk 4 Qs 1]
set x [expr {$strip + 3.0 + 3.35}]
foreach {name nx} $hbt_order {
    set hbt($name) $x
    set hbt_right($name) [expr {$x + 1.85 * ($nx - 1)}]
    place q$name npn_nx$nx $x $hbt_y
    set x [expr {$hbt_right($name) + 3.35 + 2.0 + 3.35}]
}
set nets(Qref) {ref ref vss}
set nets(Qd1) {stack stack stack_mid}
set nets(Qd2) {stack_mid stack_mid vss}
set nets(Q1) {core core vss}
set nets(Q2) {gate core tail}
set nets(Qk) {start core vss}
set nets(Qs) {gate start kick}
foreach {name nx} $hbt_order {
    device X$name {*}$nets($name) vss npn13G2 Nx=$nx le=0.9u we=0.07u
    taps X$name q$name {C Metal1 metal1 B Metal1 metal1 E Metal2 metal2}
}

# collector tied to base on the left of a device
proc diode {name bottom} {
    global hbt hbt_right hbt_y
    set left [expr {$hbt($name) - 2.3}]
    rect metal1 $left [expr {$hbt_y + 1.01}] [expr {$hbt_right($name) + 0.925}] [expr {$hbt_y + 1.6}]
    rect metal1 $left [expr {$hbt_y - 1.6}] [expr {$hbt_right($name) + 0.975}] [expr {$hbt_y - 1.02}]
    rect metal1 $left $bottom [expr {$left + 0.8}] [expr {$hbt_y + 1.6}]
    return [expr {$left + 0.4}]
}

# an emitter down to the ground track
proc emitter_to_vss {name} {
    global hbt hbt_y low
    set x $hbt($name)
    rect metal2 [expr {$x - 0.4}] $low(vss) [expr {$x + 0.4}] $hbt_y
}

# the reference current enters Qref through this via, which the cells' base feed shares, so
# it takes a row of cuts: one cut put 3.4 mV more base-emitter voltage on the cells
set x [diode Qref $low(ref)]
rect metal1 [expr {$x - 2.2}] $low(ref) $x [expr {$low(ref) + 0.8}]
cut via1 [expr {$x - 0.9}] [expr {$low(ref) + 0.4}] 2.4 0.6
set x [diode Qd1 $low(stack)]
cut via1 $x [expr {$low(stack) + 0.4}] 0.6 0.6
set x [diode Qd2 [expr {$hbt_y - 1.6}]]
rect metal2 [expr {$hbt(Qd1) + 0.5}] [expr {$hbt_y - 0.5}] [expr {$x + 0.4}] [expr {$hbt_y + 0.5}]
cut via1 $x $hbt_y 0.5 0.6
set x [diode Q1 $low(core)]
cut via1 $x [expr {$low(core) + 0.4}] 0.6 0.6
foreach name {Qref Qd2 Q1 Qk} {
    emitter_to_vss $name
}

# common base bar of Q1, Q2 and Qk
rect metal1 [expr {$hbt(Q1) - 0.975}] [expr {$hbt_y - 2.0}] [expr {$hbt_right(Qk) + 0.975}] [expr {$hbt_y - 1.02}]

# Qk collector on its right down to start
set link [expr {$hbt_right(Qk) + 1.9}]
rect metal1 [expr {$hbt(Qk) - 0.925}] [expr {$hbt_y + 1.02}] [expr {$link + 0.4}] [expr {$hbt_y + 1.6}]
rect metal1 [expr {$link - 0.4}] $low(start) [expr {$link + 0.4}] [expr {$hbt_y + 1.6}]
cut via1 $link [expr {$low(start) + 0.4}] 0.5 0.4

# Qs base down to start
rect metal1 [expr {$hbt(Qs) - 0.9}] $low(start) [expr {$hbt(Qs) + 0.9}] [expr {$hbt_y - 1.02}]
cut via1 $hbt(Qs) [expr {$low(start) + 0.4}] 1.2 0.4

# ground ties of the strip
place tie_strip substrate_tap [expr {$strip + 0.2}] [expr {$hbt_y - 0.4}]
rect metal1 [expr {$strip + 0.1}] $low(vss) [expr {$strip + 1.1}] [expr {$hbt_y + 0.5}]
cut via1 [expr {$strip + 0.6}] [expr {$low(vss) + 0.6}] 0.5 0.6

# tracks below the strip
rect metal2 [expr {$start_x - 0.5}] $low(start) [expr {$hbt(Qs) + 0.9}] [expr {$low(start) + 0.8}]
rect metal2 $core_left $low(core) [expr {$hbt(Q1) - 1.5}] [expr {$low(core) + 0.8}]
rect metal2 [dict get $resistor R4 x] $low(stack) [expr {$hbt(Qd1) - 1.5}] [expr {$low(stack) + 0.8}]
rect metal2 [dict get $resistor Rs3 x] $low(ref) [expr {$hbt(Qref) - 1.5}] [expr {$low(ref) + 0.8}]
rect metal2 [dict get $resistor Rp x] $low(vss) [expr {$hbt(Qk) + 0.4}] $low_top

# PMOS mirror: M3 units, then M2, then M1, gates contacted below the diffusion
# Well taps go at both ends and between groups of units, because LU.a wants every
# P+ diffusion of the well within 20 um of a tap.
set mos_pitch [expr {$mos_l + 2.0}]
set mos_units {}
foreach {group group_units drain} [list M3 $reference_units drop3 M2 $core_units drop2 M1 $core_units gate] {
    for {set unit 1} {$unit <= $group_units} {incr unit} {
        lappend mos_units $group $unit $drain
    }
}
set unit_count [expr {[llength $mos_units] / 3}]
set groups [expr {int(ceil($unit_count * $mos_pitch / 30.0))}]
set group_size [expr {int(ceil(double($unit_count) / $groups))}]
set tap_y [expr {$mos_y + max(0.0, $mos_w / 2.0 - 0.5)}]

proc well_tap {x} {
    global tap_y level middle taps_placed
    incr taps_placed
    place well_tie$taps_placed well_tap $x $tap_y
    rect metal1 [expr {$x + 0.1}] [expr {$tap_y + 0.1}] [expr {$x + 0.9}] [lindex $level(vcc) 1]
    cut via1 [expr {$x + 0.5}] $middle(vcc) 0.5 0.8
}

set taps_placed 0
set slot [expr {$strip + 0.6}]
well_tap $slot
set slot [expr {$slot + 2.0}]
set mos_x0 $slot
set index 0
set drain_right [dict create]
foreach {group unit drain} $mos_units {
    if {$index > 0 && $index % $group_size == 0} {
        well_tap $slot
        set slot [expr {$slot + 2.0}]
    }
    set x $slot
    set slot [expr {$slot + $mos_pitch}]
    set name X${group}_$unit
    place m${group}_$unit mos_unit $x $mos_y
    device $name $drain gate vcc vcc sg13_lv_pmos w=${mos_w}u l=${mos_l}u ng=1
    mos_points $name $x $mos_y $mos_w $mos_l S D

    # gate contact
    set gate_left [expr {$x + 0.34}]
    set gate_right [expr {$gate_left + $mos_l}]
    set gate_x [expr {($gate_left + $gate_right) / 2.0}]
    set contact_y [expr {$mos_y - 0.44}]
    rect poly $gate_left [expr {$mos_y - 0.6}] $gate_right [expr {$mos_y - 0.1}]
    if {$mos_l >= 1.0} {
        cut polycont [expr {$gate_left + 0.28}] $contact_y 0.16
        cut polycont [expr {$gate_right - 0.28}] $contact_y 0.16
    } else {
        cut polycont $gate_x $contact_y 0.16
    }
    point $name G metal1 $gate_x $contact_y

    # source up to vcc
    set source [expr {$x + 0.15}]
    rect metal1 [expr {$x + 0.07}] [expr {$head_top - 0.2}] [expr {$x + 0.23}] $head_top
    rect metal1 [expr {$source - 0.2}] $head_top [expr {$source + 0.2}] [lindex $level(vcc) 1]
    cut via1 $source $middle(vcc) 0.28 0.8

    # drain up to its track, or down to the gate bar in M1
    set drain_x [expr {$x + $mos_l + 0.53}]
    if {$drain eq "gate"} {
        rect metal1 [expr {$drain_x - 0.08}] [expr {$mos_y - 0.35}] [expr {$drain_x + 0.08}] [expr {$mos_y + 0.2}]
    } else {
        rect metal1 [expr {$drain_x - 0.08}] [expr {$head_top - 0.2}] [expr {$drain_x + 0.08}] $head_top
        rect metal1 [expr {$drain_x - 0.2}] $head_top [expr {$drain_x + 0.2}] [lindex $level($drain) 1]
        cut via1 $drain_x $middle($drain) 0.28 0.5
        dict set drain_right $drain [expr {$drain_x + 0.2}]
    }
    incr index
}
well_tap $slot
set mos_right [expr {$slot + 1.0}]

# one well over the row
# Magic writes nBuLay under every well that holds an ntap, and reads a well of nBuLay
# narrower than 2.28 um back as a pnpMPA, so the well is kept at least 2.5 um tall.
set well_bottom [expr {min($mos_y - 0.31, $tap_y - 0.24)}]
set well_top [expr {max($mos_y + $mos_w + 0.31, $tap_y + 1.24, $well_bottom + 2.5)}]
rect nwell [expr {$strip + 0.3}] $well_bottom [expr {$mos_right + 0.31}] $well_top

# gate bar under the row, out to the collectors of Q2 and Qs
set gate_right [expr {max($mos_right, $hbt(Qs) + 0.925)}]
rect metal1 [expr {$mos_x0 + 0.2}] $gate_bottom $gate_right [expr {$mos_y - 0.31}]
set collector_x [expr {($hbt(Q2) + $hbt_right(Q2)) / 2.0}]
rect metal1 [expr {$collector_x - 1.0}] [expr {$hbt_y + 1.02}] [expr {$collector_x + 1.0}] [expr {$gate_bottom + 0.1}]
rect metal1 [expr {$hbt(Qs) - 0.925}] [expr {$hbt_y + 1.01}] [expr {$hbt(Qs) + 0.925}] [expr {$gate_bottom + 0.1}]

# tracks above the row
proc track {net left right} {
    global level
    lassign $level($net) bottom top
    rect metal2 $left $bottom $right $top
}
track drop3 [dict get $resistor Rs3 x] [dict get $drain_right drop3]
track drop2 [dict get $resistor Rs2 x] [dict get $drain_right drop2]
track vcc [dict get $resistor Rst x] [expr {$mos_right + 0.1}]

# tail down to the emitter of Q2 between two emitters, clear of the middle of its pin
set tail_x [expr {$hbt(Q2) + 1.85 * 2.5}]
track tail [dict get $resistor Rp x] [expr {$tail_x + 0.5}]
cut via2 $tail_x $middle(tail) 0.5
rect metal3 [expr {$tail_x - 0.4}] [expr {$hbt_y - 0.4}] [expr {$tail_x + 0.4}] [expr {$middle(tail) + 0.35}]
cut via2 $tail_x $hbt_y 0.5

# kick down to the emitter of Qs, drawn out to its right
set kick_x [expr {$hbt(Qs) + 1.5}]
rect metal2 [expr {$hbt(Qs) + 0.5}] [expr {$hbt_y - 0.5}] [expr {$kick_x + 0.5}] [expr {$hbt_y + 0.5}]
track kick [dict get $resistor Re x] [expr {$kick_x + 0.5}]
cut via2 $kick_x $middle(kick) 0.5
rect metal3 [expr {$kick_x - 0.4}] [expr {$hbt_y - 0.4}] [expr {$kick_x + 0.4}] [expr {$middle(kick) + 0.35}]
cut via2 $kick_x $hbt_y 0.5

# inner nets
lassign $level(drop3) bottom top
net drop3 metal2 $strip $bottom [expr {$strip + 1}] $top
lassign $level(drop2) bottom top
net drop2 metal2 $strip $bottom [expr {$strip + 1}] $top
lassign $level(tail) bottom top
net tail metal2 $strip $bottom [expr {$strip + 1}] $top
lassign $level(kick) bottom top
net kick metal2 $strip $bottom [expr {$strip + 1}] $top
net gate metal1 [expr {$mos_x0 + 0.2}] $gate_bottom [expr {$mos_x0 + 1.2}] [expr {$gate_bottom + 0.5}]
net start metal2 [expr {$strip + 1}] $low(start) [expr {$strip + 2}] [expr {$low(start) + 0.8}]
net core metal2 [expr {$strip + 1}] $low(core) [expr {$strip + 2}] [expr {$low(core) + 0.8}]
net stack metal2 [expr {$strip + 1}] $low(stack) [expr {$strip + 2}] [expr {$low(stack) + 0.8}]
net stack_mid metal2 [expr {$hbt(Qd1) + 1.0}] [expr {$hbt_y - 0.5}] [expr {$hbt(Qd1) + 1.5}] [expr {$hbt_y + 0.5}]

# ports
lassign $level(vcc) bottom top
pin vcc metal2 [dict get $resistor Rst x] $bottom [expr {[dict get $resistor Rst x] + 2.0}] $top
pin vss metal5 -2.5 -4.6 -0.5 -2.6
pin ref metal2 [expr {$strip + 1}] $low(ref) [expr {$strip + 2}] [expr {$low(ref) + 0.8}]
lassign [head R3 lower] x1 y1 x2 y2
pin line metal1 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 - 0.5}]
pin casc metal6 [expr {$casc_x - 1.5}] [expr {$casc_bus + 6.0}] [expr {$casc_x + 1.5}] [expr {$casc_bus + 8.0}]

finish $cell
