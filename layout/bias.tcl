# bias: PTAT core, lv PMOS mirror, servo with its NMOS mirror, start-up, HBT reference and
# cascode base divider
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
set nmos_w [microns nmos_w [dict get $bias nmos_w]]
set nmos_l [microns nmos_l [dict get $bias nmos_l]]
set core_units [count core_units [dict get $bias core_units]]
set mirror_units [count drive_units [dict get $bias drive_units]]
set reference_units [count reference_units [dict get $bias reference_units]]
set nmos_units [count nmos_units [dict get $bias nmos_units]]
set core_q1 [count core_q1 [dict get $bias core_q1]]
set core_q2 [count core_q2 [dict get $bias core_q2]]
set core_q2_nx [count core_q2_nx [dict get $bias core_q2_nx]]
set pair [count pair [dict get $bias pair]]
set nx_ref [count nx_ref $nx_ref]
foreach {name value} [list pmos_w $mos_w pmos_l $mos_l nmos_w $nmos_w nmos_l $nmos_l] {
    if {$value < 0.3 || abs($value * 100 - round($value * 100)) > 1e-6} {
        error "bias: $name ${value}u must be at least 0.3 um and a multiple of 10 nm"
    }
}
lassign [hoads::netlist::mim [dict get $sizes decouple]] side units
set side [format %.2f $side]
lassign [hoads::netlist::mim [dict get $bias compensation]] drive_side drive_units
set drive_side [format %.2f $drive_side]

# resistors of the row, left to right: name, value, least width, lower net, upper net
# Rx and Rf stand side by side, and Rf's upper head meets the lower head of R3 in the gap
# between them, so that the line port stays on R3.
set row {
    Re  start_emitter 0.5 vss   kick
    Rst start         0.5 start vcc
    Rs2 core_drop     1   core  drop2
    Rs4 nmos_drop     1   nref  drop4
    Rs7 nmos_drop     1   drop7 drive
    Rp  ptat          2   vss   tail
    Rs3 reference_drop 2  ref   drop3
    R4  stack_feed    2   stack vcc
    Rx  sense         1   x     vcc
    Rf  sense         1   sense line
    R3  divider       2   line  casc
    R2  divider       2   stack casc
}
foreach {name key least lower upper} $row {
    lassign [hoads::netlist::rppd_size [dict get $bias $key] $least] width length
    dict set resistor $name [dict create w $width l $length lower $lower upper $upper]
}

set devices [list \
    mos_unit pmos [list w ${mos_w}u l ${mos_l}u ng 1] \
    nmos_unit nmos [list w ${nmos_w}u l ${nmos_l}u ng 1] \
    casc_mim cmim [list w ${side}u l ${side}u] \
    drive_mim cmim [list w ${drive_side}u l ${drive_side}u] \
    well_tap ntap1 {w 1u l 1u} \
    substrate_tap ptap1 {} \
    stack_top via_stack {b_layer Metal1 t_layer TopMetal1 vn_columns 4 vn_rows 4} \
    stack_drive via_stack {b_layer Metal3 t_layer TopMetal1 vn_columns 4 vn_rows 4} \
    stack_m1m5 via_stack {b_layer Metal1 t_layer Metal5 vn_columns 2 vn_rows 2} \
    stack_m2m5 via_stack {b_layer Metal2 t_layer Metal5 vn_columns 6 vn_rows 2}]
set release_nx [count release_nx [dict get $bias release_nx]]
foreach nx [lsort -unique -integer [list 1 $release_nx $core_q2_nx $nx_ref]] {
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

# tracks below the strip, bottom to top
# The ground track lies above every track that an emitter on Metal2 would cross on its way
# down to it. Only the servo's emitters and NMOS drains use the two tracks above it.
set track_pitch 1.4
set y [expr {$side + 1.6}]
foreach net {start core stack ref x sense nref drop7 vss tailc sink} {
    set low($net) $y
    set low_height($net) [expr {$net eq "vss" ? 1.2 : 0.8}]
    set y [expr {$y + $low_height($net) + 0.6}]
}
set low_top [expr {$low(sink) + 0.8}]
set hbt_y [expr {$low_top + 3.33 + 0.6}]

# tracks between the HBT row and the PMOS gate bars
set y [expr {$hbt_y + 3.78 + 0.4}]
foreach net {gate ca drive} {
    set mid($net) $y
    set y [expr {$y + $track_pitch}]
}
set gate_bottom_least [expr {$y + 0.6}]

# heights of the row
# The resistor row is aligned at its top with the PMOS diffusion, so that every upper
# head meets the supply and drain tracks that run above the mirror. R3 keeps its lower
# head, the line port, clear of the tracks below the strip.
set clear_least [expr {$low_top + 1.5 + 0.43}]
set body_top [expr {$gate_bottom_least + 1.6 + $mos_w - 0.43}]
dict for {name values} $resistor {
    set body_top [expr {max($body_top, [dict get $values l] + 0.5)}]
}
set body_top [expr {max($body_top, $clear_least + [dict get $resistor R3 l])}]
set head_top [expr {$body_top + 0.43}]
set mos_y [expr {$head_top - $mos_w}]
set gate_bottom [expr {$mos_y - 1.6}]

# tracks above the row, bottom to top, each with its height
set y [expr {$head_top + 0.8}]
foreach {net height} {drop3 1.0 drop2 1.0 vcc 2.0 drop4 1.0 drive 1.0 tail 0.8 kick 0.8} {
    set level($net) [list $y [expr {$y + $height}]]
    set middle($net) [expr {$y + $height / 2.0}]
    set y [expr {$y + $height + 0.6}]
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

# a lower head to its track below the strip, down or, for a long body, up over it
proc drop {name net} {
    global low
    lassign [head $name lower] x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y1, $low($net))}] $x2 [expr {max($y2, $low($net) + 0.8)}]
    set middle [expr {$low($net) + 0.4}]
    rect via1 [expr {$x1 + 0.07}] [expr {$middle - 0.2}] [expr {$x2 - 0.07}] [expr {$middle + 0.2}]
}

foreach {name net} {Re kick Rst vcc Rs2 drop2 Rs4 drop4 Rs7 drive Rp tail Rs3 drop3 R4 vcc Rx vcc} {
    riser $name $net
}
foreach {name net} {Rs2 core Rs4 nref Rs7 drop7 Rp vss Rs3 ref R4 stack Rx x Rf sense R2 stack} {
    drop $name $net
}

# line: the lower head of R3 up the gap to the upper head of Rf
lassign [head R3 lower] x1 y1 x2 y2
set gap_x [expr {[dict get $resistor Rf x] + [dict get $resistor Rf w] + 0.5}]
rect metal1 $gap_x $y1 $x2 $y2
lassign [head Rf upper] fx1 fy1 fx2 fy2
rect metal1 $gap_x $y1 [expr {$gap_x + 1.0}] $fy2
rect metal1 $fx1 $fy1 [expr {$gap_x + 1.0}] $fy2

# channel between the row and the strip
set channel [expr {$row_right + 1.5}]
set strip [expr {$channel + 6.5}]
set mim_x [expr {$strip + 1.5}]
set start_x [expr {$channel + 0.5}]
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

# the line port on the lower head of R3
lassign [head R3 lower] x1 y1 x2 y2
rect metal1 $x1 [expr {$y1 - 1.0}] $x2 $y2

# casc: the upper heads of R3 and R2 joined, down the channel to the stack
lassign [head R3 upper] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {$casc_x + 0.9}] $y2
rect metal1 [expr {$casc_x - 0.9}] [expr {$body_top - 2.9}] [expr {$casc_x + 0.9}] $y2
place casc_stack stack_top $casc_x [expr {$body_top - 2.0}]

# MIM row: the casc units, then the drive units of Cc, top plates up to their buses
# The PCell's TopMetal1 can stand up to 0.06 um beyond the MIM edge, so each bus keeps
# 2.5 um from the plates.
set casc_bus [expr {$side + 2.5}]
proc mim_group {prefix pcell name net count side} {
    global x casc_bus
    for {set unit 0} {$unit < $count} {incr unit} {
        place $prefix$unit $pcell $x 0
        rect metal6 [expr {$x + 2}] [expr {$side - 2}] [expr {$x + $side - 2}] [expr {$casc_bus + 1.0}]
        device ${name}_$unit $net vss cap_cmim w=${side}u l=${side}u
        cmim_points ${name}_$unit $x 0 $side $side
        set right [expr {$x + $side}]
        set x [expr {$x + $side + 2.5}]
    }
    return $right
}
set x $mim_x
set casc_right [mim_group c casc_mim XCcasc casc $units $side]
set drive_left $x
set mim_right [mim_group cc drive_mim XCc drive $drive_units $drive_side]
rect metal6 [expr {$casc_x - 1.5}] $casc_bus $casc_right [expr {$casc_bus + 4.0}]
rect metal6 [expr {$casc_x - 1.5}] $casc_bus [expr {$casc_x + 1.5}] [expr {$body_top - 1.18}]
rect metal6 $drive_left $casc_bus $mim_right [expr {$casc_bus + 4.0}]
rect metal5 -2.5 -4.6 [expr {$mim_x - 0.6}] -2.2
rect metal5 [expr {$mim_x - 0.6}] -4.6 [expr {$mim_right + 0.6}] 0

# Metal5 of the bottom plates up to the ground track of the strip
proc ground_riser {instance x} {
    global side low low_height
    set top [expr {$low(vss) + $low_height(vss)}]
    rect metal5 [expr {$x - 1.0}] [expr {$side - 1.0}] [expr {$x + 1.0}] $top
    place $instance stack_m2m5 $x [expr {$low(vss) + $low_height(vss) / 2.0}]
}
ground_riser vss_strip [expr {$mim_x + 2.0}]

# HBT row, left to right: the reference and the diodes, the core with the Q1 group between
# the halves of the Q2 group, the start-up, and the servo with the Qa units around the Qb units
set hbt_order [list Qref $nx_ref Qd1 1 Qd2 1]
set half [expr {$core_q2 / 2}]
for {set unit 1} {$unit <= $half} {incr unit} {
    lappend hbt_order Q2_$unit $core_q2_nx
}
for {set unit 1} {$unit <= $core_q1} {incr unit} {
    lappend hbt_order Q1_$unit 1
}
for {set unit [expr {$half + 1}]} {$unit <= $core_q2} {incr unit} {
    lappend hbt_order Q2_$unit $core_q2_nx
}
lappend hbt_order Qk $release_nx Qs 1
set outer [expr {($pair + 1) / 2}]
for {set unit 1} {$unit <= $outer} {incr unit} {
    lappend hbt_order Qa_$unit 1
}
for {set unit 1} {$unit <= $pair} {incr unit} {
    lappend hbt_order Qb_$unit 1
}
for {set unit [expr {$outer + 1}]} {$unit <= $pair} {incr unit} {
    lappend hbt_order Qa_$unit 1
}
lappend hbt_order Qc 1

set x [expr {$strip + 3.0 + 3.35}]
foreach {name nx} $hbt_order {
    set hbt($name) $x
    set hbt_right($name) [expr {$x + 1.85 * ($nx - 1)}]
    place q$name npn_nx$nx $x $hbt_y
    set x [expr {$hbt_right($name) + 3.35 + 2.0 + 3.35}]
}
set hbt_end [expr {$x - 2.0 - 3.35}]
foreach {name nx} $hbt_order {
    switch -glob -- $name {
        Qref { set terminals {ref ref vss} }
        Qd1 { set terminals {stack stack stack_mid} }
        Qd2 { set terminals {stack_mid stack_mid vss} }
        Q1_* { set terminals {core core vss} }
        Q2_* { set terminals {gate core tail} }
        Qk { set terminals {start core vss} }
        Qs { set terminals {gate start kick} }
        Qa_* { set terminals {ca x tailc} }
        Qb_* { set terminals {drive sense tailc} }
        Qc { set terminals {x stack sink} }
    }
    device X$name {*}$terminals vss npn13G2 Nx=$nx le=0.9u we=0.07u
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

# an emitter down to a track below the strip
proc emitter_down {name net} {
    global hbt hbt_y low
    set x $hbt($name)
    rect metal2 [expr {$x - 0.4}] $low($net) [expr {$x + 0.4}] $hbt_y
}

# a base down to a track below the strip
proc base_down {name net} {
    global hbt hbt_y low
    set x $hbt($name)
    rect metal1 [expr {$x - 0.5}] $low($net) [expr {$x + 0.5}] [expr {$hbt_y - 1.02}]
    cut via1 $x [expr {$low($net) + 0.4}] 0.6 0.4
}

# a collector up to its track between the HBT row and the gate bars
set risers {}
proc collector_up {name net} {
    global hbt hbt_right hbt_y mid risers
    set x [expr {($hbt($name) + $hbt_right($name)) / 2.0}]
    rect metal1 [expr {$x - 1.0}] [expr {$hbt_y + 1.02}] [expr {$x + 1.0}] [expr {$mid($net) + 0.8}]
    cut via1 $x [expr {$mid($net) + 0.4}] 0.6 0.4
    lappend risers $x $net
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

# core: every Q1 unit a diode onto the common base bar of Q1, Q2 and Qk, the first one down
# to the core track
set q1_diode [diode Q1_1 $low(core)]
cut via1 $q1_diode [expr {$low(core) + 0.4}] 0.6 0.6
for {set unit 2} {$unit <= $core_q1} {incr unit} {
    diode Q1_$unit [expr {$hbt_y - 1.6}]
}
rect metal1 [expr {$hbt(Q2_1) - 0.975}] [expr {$hbt_y - 2.0}] [expr {$hbt_right(Qk) + 0.975}] [expr {$hbt_y - 1.02}]
set emitters {Qref Qd2 Qk}
for {set unit 1} {$unit <= $core_q1} {incr unit} {
    lappend emitters Q1_$unit
}
foreach name $emitters {
    emitter_down $name vss
}

# Qk collector on its right down to start
set link [expr {$hbt_right(Qk) + 1.9}]
rect metal1 [expr {$hbt(Qk) - 0.925}] [expr {$hbt_y + 1.02}] [expr {$link + 0.4}] [expr {$hbt_y + 1.6}]
rect metal1 [expr {$link - 0.4}] $low(start) [expr {$link + 0.4}] [expr {$hbt_y + 1.6}]
cut via1 $link [expr {$low(start) + 0.4}] 0.5 0.4

# Qs base down to start
rect metal1 [expr {$hbt(Qs) - 0.9}] $low(start) [expr {$hbt(Qs) + 0.9}] [expr {$hbt_y - 1.02}]
cut via1 $hbt(Qs) [expr {$low(start) + 0.4}] 1.2 0.4

# collectors of the core, the start-up and the comparator
for {set unit 1} {$unit <= $core_q2} {incr unit} {
    collector_up Q2_$unit gate
}
collector_up Qs gate
for {set unit 1} {$unit <= $pair} {incr unit} {
    collector_up Qa_$unit ca
    collector_up Qb_$unit drive
    base_down Qa_$unit x
    base_down Qb_$unit sense
    emitter_down Qa_$unit tailc
    emitter_down Qb_$unit tailc
}

# Qc: collector on its left down to x, base to stack, emitter to sink
set left [expr {$hbt(Qc) - 2.3}]
rect metal1 $left [expr {$hbt_y + 1.01}] [expr {$hbt(Qc) + 0.925}] [expr {$hbt_y + 1.6}]
rect metal1 $left $low(x) [expr {$left + 0.8}] [expr {$hbt_y + 1.6}]
cut via1 [expr {$left + 0.4}] [expr {$low(x) + 0.4}] 0.6 0.6
base_down Qc stack
emitter_down Qc sink

# a poly strip 0.5 um high from its lower edge over a unit's gate, with its contacts; returns the
# gate's left, right and middle
proc gate_contact {name x length poly_low contact_y} {
    set gate_left [expr {$x + 0.34}]
    set gate_right [expr {$gate_left + $length}]
    set gate_x [expr {($gate_left + $gate_right) / 2.0}]
    rect poly $gate_left $poly_low $gate_right [expr {$poly_low + 0.5}]
    if {$length >= 1.0} {
        cut polycont [expr {$gate_left + 0.28}] $contact_y 0.16
        cut polycont [expr {$gate_right - 0.28}] $contact_y 0.16
    } else {
        cut polycont $gate_x $contact_y 0.16
    }
    point $name G metal1 $gate_x $contact_y
    list $gate_left $gate_right $gate_x
}

# PMOS mirror: M3 and M7 on the drive gate bar, M6 and M5 on ca, M4, M2 and M1 on gate,
# gates contacted below the diffusion
# Well taps go at both ends and between groups of units, because LU.a wants every
# P+ diffusion of the well within 20 um of a tap.
set mos_pitch [expr {$mos_l + 2.0}]
set mos_units {}
foreach {group group_units gate drain} [list M3 $reference_units drive drop3 M7 $mirror_units drive drive \
        M6 $mirror_units ca drive M5 $mirror_units ca ca M4 $core_units gate drop4 \
        M2 $core_units gate drop2 M1 $core_units gate gate] {
    for {set unit 1} {$unit <= $group_units} {incr unit} {
        lappend mos_units $group $unit $gate $drain
    }
}
set unit_count [expr {[llength $mos_units] / 4}]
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
set index 0
set drain_right [dict create]
foreach {group unit gate drain} $mos_units {
    if {$index > 0 && $index % $group_size == 0} {
        well_tap $slot
        set slot [expr {$slot + 2.0}]
    }
    set x $slot
    set slot [expr {$slot + $mos_pitch}]
    set name X${group}_$unit
    place m${group}_$unit mos_unit $x $mos_y
    device $name $drain $gate vcc vcc sg13_lv_pmos w=${mos_w}u l=${mos_l}u ng=1
    mos_points $name $x $mos_y $mos_w $mos_l S D

    # gate contact below the diffusion
    set contact_y [expr {$mos_y - 0.44}]
    lassign [gate_contact $name $x $mos_l [expr {$mos_y - 0.6}] $contact_y] gate_left gate_right gate_x

    # source up to vcc
    set source [expr {$x + 0.15}]
    rect metal1 [expr {$x + 0.07}] [expr {$head_top - 0.2}] [expr {$x + 0.23}] $head_top
    rect metal1 [expr {$source - 0.2}] $head_top [expr {$source + 0.2}] [lindex $level(vcc) 1]
    cut via1 $source $middle(vcc) 0.28 0.8

    # drain up to its track, or down to its own gate bar; M7 takes both, so that the drive
    # track above the row meets the drive bar
    set drain_x [expr {$x + $mos_l + 0.53}]
    set bar_right $gate_right
    if {$drain eq $gate} {
        rect metal1 [expr {$drain_x - 0.08}] [expr {$mos_y - 0.35}] [expr {$drain_x + 0.08}] [expr {$mos_y + 0.2}]
        set bar_right [expr {$drain_x + 0.08}]
    }
    if {$drain ne $gate || $group eq "M7"} {
        rect metal1 [expr {$drain_x - 0.08}] [expr {$head_top - 0.2}] [expr {$drain_x + 0.08}] $head_top
        rect metal1 [expr {$drain_x - 0.2}] $head_top [expr {$drain_x + 0.2}] [lindex $level($drain) 1]
        cut via1 $drain_x $middle($drain) 0.28 0.5
        dict set drain_right $drain [expr {$drain_x + 0.2}]
    }
    if {![info exists bar($gate)]} {
        set bar($gate) [list $gate_left $bar_right]
    }
    lset bar($gate) 1 $bar_right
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

# gate bars under the row, each down to its track at a place clear of the collector risers
proc clear_of_risers {left right} {
    global risers
    for {set x [expr {$left + 0.5}]} {$x <= $right - 0.5} {set x [expr {$x + 0.1}]} {
        set clear 1
        foreach {riser riser_net} $risers {
            if {abs($x - $riser) < 2.0} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "bias: no room for a gate bar stub between $left and $right"
}
foreach net {drive ca gate} {
    lassign $bar($net) left right
    rect metal1 $left $gate_bottom $right [expr {$mos_y - 0.31}]
    set stub [clear_of_risers $left $right]
    rect metal1 [expr {$stub - 0.4}] $mid($net) [expr {$stub + 0.4}] [expr {$gate_bottom + 0.1}]
    cut via1 $stub [expr {$mid($net) + 0.4}] 0.5 0.4
    set mid_left($net) [expr {$stub - 0.4}]
}

# tracks between the HBT row and the gate bars
foreach net {gate ca drive} {
    set left $mid_left($net)
    set right [expr {$left + 0.8}]
    foreach {riser riser_net} $risers {
        if {$riser_net eq $net} {
            set left [expr {min($left, $riser - 0.5)}]
            set right [expr {max($right, $riser + 0.5)}]
        }
    }
    rect metal2 $left $mid($net) $right [expr {$mid($net) + 0.8}]
}

# NMOS mirror right of the HBT row, its units taken in turn from each group, gates
# contacted above the diffusion, sources and drains down to the tracks below the strip
# Substrate ties stand between every few units, for the latch-up rules.
set nmos_y [expr {$low_top + 1.0}]
set nmos_pitch [expr {$nmos_l + 2.0}]
set nmos_order {}
set sink_units [count sink_units [dict get $bias sink_units]]
for {set unit 1} {$unit <= max($nmos_units, $sink_units)} {incr unit} {
    foreach {group drain units} [list Mn1 nref $nmos_units Mn2 sink $nmos_units Mn3 tailc $nmos_units Mn4 drop7 $sink_units] {
        if {$unit <= $units} {
            lappend nmos_order $group $unit $drain
        }
    }
}
set ties_placed 0
proc substrate_tie {x} {
    global nmos_y nmos_w low low_height ties_placed
    incr ties_placed
    set y [expr {$nmos_y + $nmos_w / 2.0 - 0.39}]
    place nmos_tie$ties_placed substrate_tap $x $y
    rect metal1 [expr {$x + 0.09}] $low(vss) [expr {$x + 0.69}] [expr {$y + 0.69}]
    cut via1 [expr {$x + 0.39}] [expr {$low(vss) + $low_height(vss) / 2.0}] 0.4 0.6
}

set slot [expr {$hbt_end + 3.35 + 2.0}]
substrate_tie $slot
set slot [expr {$slot + 2.0}]
set nmos_left $slot
set index 0
foreach {group unit drain} $nmos_order {
    if {$index > 0 && $index % 4 == 0} {
        substrate_tie [expr {$slot - 0.6}]
        set slot [expr {$slot + 1.6}]
    }
    set x $slot
    set slot [expr {$slot + $nmos_pitch}]
    set name X${group}_$unit
    place n${group}_$unit nmos_unit $x $nmos_y
    device $name $drain nref vss vss sg13_lv_nmos w=${nmos_w}u l=${nmos_l}u ng=1
    mos_points $name $x $nmos_y $nmos_w $nmos_l S D

    # gate contact above the diffusion
    set top [expr {$nmos_y + $nmos_w}]
    set contact_y [expr {$top + 0.44}]
    lassign [gate_contact $name $x $nmos_l [expr {$top + 0.1}] $contact_y] gate_left gate_right gate_x

    # source and drain down to their tracks, Mn1's drain up to the gate bar as well
    foreach {strip_x net} [list [expr {$x + 0.15}] vss [expr {$x + $nmos_l + 0.53}] $drain] {
        rect metal1 [expr {$strip_x - 0.08}] $nmos_y [expr {$strip_x + 0.08}] [expr {$nmos_y + 0.2}]
        rect metal1 [expr {$strip_x - 0.2}] $low($net) [expr {$strip_x + 0.2}] $nmos_y
        cut via1 $strip_x [expr {$low($net) + $low_height($net) / 2.0}] 0.28 0.5
    }
    if {$drain eq "nref"} {
        set drain_x [expr {$x + $nmos_l + 0.53}]
        rect metal1 [expr {$drain_x - 0.08}] [expr {$top - 0.2}] [expr {$drain_x + 0.08}] [expr {$top + 0.35}]
    }
    set nmos_right [expr {$x + $nmos_l + 0.68}]
    incr index
}
substrate_tie [expr {$nmos_right + 1.0}]
set nmos_end [expr {$nmos_right + 2.0}]
rect metal1 [expr {$nmos_left + 0.34}] [expr {$nmos_y + $nmos_w + 0.31}] [expr {$nmos_right - 0.07}] \
    [expr {$nmos_y + $nmos_w + 1.6}]

# ground ties of the strip
place tie_strip substrate_tap [expr {$strip + 0.2}] [expr {$hbt_y - 0.4}]
rect metal1 [expr {$strip + 0.1}] $low(vss) [expr {$strip + 1.1}] [expr {$hbt_y + 0.5}]
cut via1 [expr {$strip + 0.6}] [expr {$low(vss) + 0.6}] 0.5 0.6

# tracks below the strip
proc low_track {net left right} {
    global low low_height
    rect metal2 $left $low($net) $right [expr {$low($net) + $low_height($net)}]
}
low_track start [expr {$start_x - 0.5}] [expr {$hbt(Qs) + 0.9}]
low_track core [dict get $resistor Rs2 x] [expr {$q1_diode + 0.4}]
low_track stack [dict get $resistor R4 x] [expr {$hbt(Qc) + 0.5}]
low_track ref [dict get $resistor Rs3 x] [expr {$hbt(Qref) - 1.5}]
low_track x [dict get $resistor Rx x] [expr {$hbt(Qc) - 1.5}]
low_track sense [dict get $resistor Rf x] [expr {$hbt(Qb_$pair) + 0.5}]
low_track nref [dict get $resistor Rs4 x] $nmos_right
low_track drop7 [dict get $resistor Rs7 x] $nmos_right
low_track vss [dict get $resistor Rp x] $nmos_end
low_track tailc [expr {min($hbt(Qa_1), $hbt(Qb_1)) - 0.4}] $nmos_right
low_track sink [expr {$hbt(Qc) - 0.4}] $nmos_right

# ground of the core and of the NMOS mirror straight down to the bottom plates
set q1_middle [expr {($hbt(Q1_1) + $hbt(Q1_$core_q1)) / 2.0}]
ground_riser vss_core $q1_middle
ground_riser vss_mirror [expr {($nmos_left + $nmos_right) / 2.0}]

# tracks above the row
proc track {net left right} {
    global level
    lassign $level($net) bottom top
    rect metal2 $left $bottom $right $top
}
track drop3 [dict get $resistor Rs3 x] [dict get $drain_right drop3]
track drop2 [dict get $resistor Rs2 x] [dict get $drain_right drop2]
track drop4 [dict get $resistor Rs4 x] [dict get $drain_right drop4]
track vcc [dict get $resistor Rst x] [expr {$mos_right + 0.1}]

# drive along the top to the bus of Cc at the right end
set drive_x [expr {$mim_right - 2.0}]
track drive [dict get $resistor Rs7 x] [expr {$drive_x + 0.5}]
cut via2 $drive_x $middle(drive) 0.5
rect metal3 [expr {$drive_x - 0.5}] [expr {$casc_bus + 1.2}] [expr {$drive_x + 0.5}] [expr {$middle(drive) + 0.4}]
place drive_stack stack_drive $drive_x [expr {$casc_bus + 2.0}]

# tail: a Metal3 bar over the emitters of the Q2 group, clear of the middle of each pin,
# and up at the first of them
set tail_offset [expr {1.85 * (($core_q2_nx - 1) / 2) + ($core_q2_nx > 1 ? 0.925 : 0.0)}]
set tail_left [expr {$hbt(Q2_1) + $tail_offset}]
set tail_right [expr {$hbt(Q2_$core_q2) + $tail_offset}]
for {set unit 1} {$unit <= $core_q2} {incr unit} {
    cut via2 [expr {$hbt(Q2_$unit) + $tail_offset}] $hbt_y 0.5
}
rect metal3 [expr {$tail_left - 0.4}] [expr {$hbt_y - 0.4}] [expr {$tail_right + 0.4}] [expr {$hbt_y + 0.4}]
track tail [dict get $resistor Rp x] [expr {$tail_left + 0.5}]
cut via2 $tail_left $middle(tail) 0.5
rect metal3 [expr {$tail_left - 0.4}] [expr {$hbt_y - 0.4}] [expr {$tail_left + 0.4}] [expr {$middle(tail) + 0.35}]

# kick down to the emitter of Qs, drawn out to its right
set kick_x [expr {$hbt(Qs) + 1.5}]
rect metal2 [expr {$hbt(Qs) + 0.5}] [expr {$hbt_y - 0.5}] [expr {$kick_x + 0.5}] [expr {$hbt_y + 0.5}]
track kick [dict get $resistor Re x] [expr {$kick_x + 0.5}]
cut via2 $kick_x $middle(kick) 0.5
rect metal3 [expr {$kick_x - 0.4}] [expr {$hbt_y - 0.4}] [expr {$kick_x + 0.4}] [expr {$middle(kick) + 0.35}]
cut via2 $kick_x $hbt_y 0.5

# inner nets
foreach net {drop3 drop2 drop4 drive tail kick} {
    lassign $level($net) bottom top
    net $net metal2 $strip $bottom [expr {$strip + 1}] $top
}
foreach net {start core stack x sense nref drop7} {
    net $net metal2 [expr {$strip + 1}] $low($net) [expr {$strip + 2}] [expr {$low($net) + 0.8}]
}
foreach net {tailc sink} {
    net $net metal2 $nmos_left $low($net) [expr {$nmos_left + 1}] [expr {$low($net) + 0.8}]
}
foreach net {gate ca} {
    net $net metal2 $mid_left($net) $mid($net) [expr {$mid_left($net) + 0.8}] [expr {$mid($net) + 0.8}]
}
net stack_mid metal2 [expr {$hbt(Qd1) + 1.0}] [expr {$hbt_y - 0.5}] [expr {$hbt(Qd1) + 1.5}] [expr {$hbt_y + 0.5}]

# ports
# The vss port is the riser of the first bottom plate, which the block joins to its plane.
lassign $level(vcc) bottom top
pin vcc metal2 [dict get $resistor Rst x] $bottom [expr {[dict get $resistor Rst x] + 2.0}] $top
pin vss metal5 [expr {$mim_x + 1.0}] [expr {$low(vss) - 1.0}] [expr {$mim_x + 3.0}] [expr {$low(vss) + $low_height(vss)}]
pin ref metal2 [expr {$strip + 1}] $low(ref) [expr {$strip + 2}] [expr {$low(ref) + 0.8}]
lassign [head R3 lower] x1 y1 x2 y2
pin line metal1 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 - 0.5}]
pin casc metal6 [expr {$casc_x - 1.5}] [expr {$casc_bus + 6.0}] [expr {$casc_x + 1.5}] [expr {$casc_bus + 8.0}]

finish $cell
