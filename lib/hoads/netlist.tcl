package require Tcl 8.6
package provide hoads::netlist 0.1

# the sized block as cell descriptions, written as SPICE here and as xschem schematics by hoads::schematic

namespace eval hoads::netlist {
    # cap_cmim, SG13G2 typical area capacitance, and the largest square drawn as one unit
    variable mim_density 1.5e-3
    variable mim_side_max 70.0
    variable mim_side_min 7.0

    # rppd: sheet resistance, width offset and head resistance of the kit model (res_typ), and
    # the least length that the PCell draws (rppd_minL of its technology file); it draws a
    # shorter one at that length, which LVS then refuses
    variable rppd_sheet 260.0
    variable rppd_offset 0.006
    variable rppd_head 35.0
    variable rppd_length_min 0.5
}

proc hoads::netlist::fail {message} {
    return -level 2 -code error -errorcode {HOADS NETLIST} "netlist: $message"
}

# the smallest cap_cmim; a padding below it is left out, because none can be drawn
proc hoads::netlist::mim_least {} {
    variable mim_density
    variable mim_side_min
    expr {$mim_density * 1e3 * $mim_side_min * $mim_side_min * 1e-15}
}

# a cap_cmim of C farads as square units in parallel, side in um
proc hoads::netlist::mim {capacitance} {
    variable mim_density
    variable mim_side_max
    variable mim_side_min
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        fail "capacitance $capacitance is not a positive number"
    }
    set area [expr {$capacitance * 1e15 / $mim_density * 1e-3}]
    set units [expr {int(ceil($area / ($mim_side_max * $mim_side_max)))}]
    set side [expr {round(sqrt($area / $units) * 100.0) / 100.0}]
    if {$side < $mim_side_min} {
        fail "capacitance $capacitance F needs a side of $side um, below the kit minimum of $mim_side_min um"
    }
    return [list $side $units]
}

# an rppd of R ohm at width W um; the heads of both ends count
proc hoads::netlist::rppd_length {resistance width} {
    variable rppd_sheet
    variable rppd_offset
    variable rppd_head
    variable rppd_length_min
    set body [expr {$resistance - 2.0 * $rppd_head / $width}]
    set length [expr {round($body * ($width + $rppd_offset) / $rppd_sheet * 100.0) / 100.0}]
    if {$length < $rppd_length_min} {
        fail "rppd of $resistance ohm at width $width um needs length $length um,\
            below $rppd_length_min um"
    }
    return $length
}

# width and length of an rppd: the given width, or wider in 0.5 um steps where a
# low value would need a body shorter than the kit allows
proc hoads::netlist::rppd_size {resistance width} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_length_min
    if {![string is double -strict $resistance] || $resistance <= 0} {
        fail "resistance $resistance is not a positive number"
    }
    set least [expr {ceil(2.0 * ($rppd_sheet * $rppd_length_min + 2.0 * $rppd_head) / $resistance) / 2.0}]
    set width [expr {max($width, $least)}]
    if {$width == round($width)} {
        set width [expr {int($width)}]
    }
    return [list $width [rppd_length $resistance $width]]
}

# A cell is a dict: name, ports, and instances, each a dict of name, model, pins (nets in the
# model's pin order), params ({key value ...}) and kind (device or cell).

proc hoads::netlist::instance {name model pins {params {}} {kind device}} {
    dict create name $name model $model pins $pins params $params kind $kind
}

proc hoads::netlist::spiral {name a b geometry {substrate vss}} {
    lassign $geometry w s d turns
    instance $name inductor2 [list $a $b $substrate] [list w ${w}u s ${s}u d ${d}u nr_r $turns]
}

proc hoads::netlist::capacitor {name a b capacitance} {
    lassign [mim $capacitance] side units
    set side [format %.2f $side]
    instance $name cap_cmim [list $a $b] [list w ${side}u l ${side}u m $units]
}

proc hoads::netlist::resistor {name a b resistance width {substrate vss}} {
    lassign [rppd_size $resistance $width] width length
    instance $name rppd [list $a $b $substrate] [list w ${width}u l ${length}u b 0 m 1]
}

proc hoads::netlist::npn {name c b e nx} {
    instance $name npn13G2 [list $c $b $e vss] [list Nx $nx le 0.9u we 0.07u]
}

proc hoads::netlist::pmos {name d g s w l m} {
    instance $name sg13_lv_pmos [list $d $g $s vcc] [list w $w l $l ng 1 m $m]
}

# one cascode pair; the block puts devices of them in parallel in each section
proc hoads::netlist::gain_cell {name nx} {
    dict create name $name ports {in out casc vss} instances [list \
        [npn XQ1 mid in vss $nx] \
        [npn XQ2 out casc mid $nx]]
}

proc hoads::netlist::gate_termination {sizes} {
    dict with sizes {}
    dict create name gate_termination ports {line ref vss} instances [list \
        [spiral XLg1 line tap $lg1] \
        [resistor XRg1 line tap $rg1 $resistor_width] \
        [resistor XRg2 tap ref $rg2 $resistor_width] \
        [capacitor XCt ref vss $termination_decouple]]
}

# The collector line is fed from vcc through its termination. The supply decoupling has a
# resistor in series, which damps the resonance of the supply lead with the capacitor.
proc hoads::netlist::drain_termination {sizes} {
    dict with sizes {}
    dict create name drain_termination ports {line vcc vss} instances [list \
        [resistor XRd vcc line $rd $resistor_width] \
        [resistor XRdamp vcc damp $supply_damping $resistor_width] \
        [capacitor XCvcc damp vss $decouple]]
}

proc hoads::netlist::nmos {name d g s w l m} {
    instance $name sg13_lv_nmos [list $d $g $s vss] [list w $w l $l ng 1 m $m]
}

# a group of equal npn13G2 devices side by side, named NAME_1 to NAME_N
proc hoads::netlist::npn_group {name count c b e nx} {
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend devices [npn ${name}_$index $c $b $e $nx]
    }
    return $devices
}

# The core current rises with absolute temperature: the Q2 group has core_ratio times the emitters
# of the Q1 group and Rp takes the difference of their base-emitter voltages. Each group is made of
# separate devices, because the kit draws the area mismatch of each device on its own. M1 and M2
# hold both branches equal, and M4 copies the core current into the NMOS mirror Mn1, which sinks
# it through the sense reference Rx (under the cascode Qc, which keeps Mn2 below 1.5 V), the tail
# of the comparator Qa and Qb, and the sink Mn4 of the drive node.
# The collector line is fed through Rd, so the supply less the line end is Rd times the cells'
# current. Qb takes the line end through Rf, the same resistor as Rx, and Qa the node below Rx:
# where the cells draw more than the core current times Rx over Rd, the line end falls below that
# node, Qa takes more of the tail than Qb, and the mirror M5 and M6 takes the difference from the
# drive node. M7 carries the sink current less that difference, and M3 copies M7 into the HBT
# reference Qref of the gain cells, whose base feed sits between Rg2 and its decoupling capacitor.
# The loop is held by Cc on the drive node. Its correction is bounded by the tail, so M3 never
# carries more than twice its share of a core current that the start-up has not yet raised.
# Rs2, Rs3, Rs4 and Rs7 take up the rest of the supply, so that no lv device sees more than 1.5 V
# between two terminals. Qs pulls the mirror on from zero current until Qk takes its base away.
# The cascode base sits halfway between the collector line and two diodes, a base-emitter
# voltage above half the line, so that both devices of a cell share it evenly.
proc hoads::netlist::bias {sizes} {
    dict with sizes {}
    dict with bias {}
    set instances [list {*}[npn_group XQ1 $core_q1 core core vss 1] \
        {*}[npn_group XQ2 $core_q2 gate core tail $core_q2_nx] \
        [resistor XRp tail vss $ptat 2] \
        [pmos XM1 gate gate vcc $pmos_w $pmos_l $core_units] \
        [pmos XM2 drop2 gate vcc $pmos_w $pmos_l $core_units] \
        [resistor XRs2 drop2 core $core_drop 1] \
        [pmos XM4 drop4 gate vcc $pmos_w $pmos_l $core_units] \
        [resistor XRs4 drop4 nref $nmos_drop 1] \
        [nmos XMn1 nref nref vss $nmos_w $nmos_l $nmos_units] \
        [nmos XMn2 sink nref vss $nmos_w $nmos_l $nmos_units] \
        [nmos XMn3 tailc nref vss $nmos_w $nmos_l $nmos_units] \
        [nmos XMn4 drop7 nref vss $nmos_w $nmos_l $sink_units] \
        [npn XQc x stack sink 1] \
        [resistor XRx vcc x $sense 1] \
        [resistor XRf line sense $sense 1] \
        {*}[npn_group XQa $pair ca x tailc 1] \
        {*}[npn_group XQb $pair drive sense tailc 1] \
        [pmos XM5 ca ca vcc $pmos_w $pmos_l $drive_units] \
        [pmos XM6 drive ca vcc $pmos_w $pmos_l $drive_units] \
        [pmos XM7 drive drive vcc $pmos_w $pmos_l $drive_units] \
        [resistor XRs7 drive drop7 $nmos_drop 1] \
        [capacitor XCc drive vss $compensation] \
        [pmos XM3 drop3 drive vcc $pmos_w $pmos_l $reference_units] \
        [resistor XRs3 drop3 ref $reference_drop 2] \
        [npn XQref ref ref vss $nx_ref] \
        [resistor XRst vcc start $start 0.5] \
        [npn XQs gate start kick 1] \
        [resistor XRe kick vss $start_emitter 0.5] \
        [npn XQk start core vss $release_nx] \
        [resistor XR4 vcc stack $stack_feed 2] \
        [npn XQd1 stack stack stack_mid 1] \
        [npn XQd2 stack_mid stack_mid vss 1] \
        [resistor XR2 stack casc $divider 2] \
        [resistor XR3 casc line $divider 2] \
        [capacitor XCcasc casc vss $decouple]]
    dict create name bias ports {vcc vss ref line casc} instances $instances
}

proc hoads::netlist::block_cell {sizes} {
    dict with sizes {}
    if {$sections != 2} {
        fail "the generators build two sections only, not $sections"
    }
    set first [expr {[info exists nx_first] && $nx_first != $nx ? "gain_cell_first" : "gain_cell"}]
    set instances [list \
        [capacitor XCin in b0 $block_in] \
        [spiral XLb1 b0 b1 $half] \
        [resistor XRdi b1 bdamp $input_damping $damping_width] \
        [capacitor XCdi b0 bdamp $input_damping_cap] \
        [spiral XLb2 b1 b2 $full] \
        [spiral XLb3 b2 b3 $half]]
    if {$pad_base >= [mim_least]} {
        lappend instances [capacitor XCpb1 b1 vss $pad_base] [capacitor XCpb2 b2 vss $pad_base]
    }
    lappend instances [instance Xgate gate_termination {b3 t2 vss} {} cell]
    foreach section {1 2} {
        set model [expr {$section == 1 ? $first : "gain_cell"}]
        for {set device 1} {$device <= $devices} {incr device} {
            lappend instances [instance Xcell${section}_$device $model [list b$section d$section casc vss] {} cell]
        }
    }
    lappend instances \
        [instance Xfeed drain_termination {d0 vcc vss} {} cell] \
        [spiral XLd1 d0 d1 $half] \
        [spiral XLd2 d1 d2 $full] \
        [spiral XLd3 d2 d3 $half]
    if {$pad_collector >= [mim_least]} {
        lappend instances [instance XCpd1 pad_collector {d1 vss} {} cell] [instance XCpd2 pad_collector {d2 vss} {} cell]
    }
    lappend instances \
        [capacitor XCout d3 out $block_out] \
        [instance Xbias bias {vcc vss t2 d0 casc} {} cell]
    dict create name distributed_lna ports {in out vcc vss} instances $instances
}

# the spirals of the lines as cells of their own, for their layouts
proc hoads::netlist::spiral_cells {sizes} {
    lmap name {line_full line_half} key {full half} {
        dict create name $name ports {LA LB sub} instances [list [spiral XLine LA LB [dict get $sizes $key] sub]]
    }
}

# The collector padding sits on a resistor to vss, which damps the collector line's rise near
# cutoff; the block instances it as a cell.
proc hoads::netlist::pad_collector {sizes} {
    dict with sizes {}
    dict create name pad_collector ports {a b} instances [list \
        [capacitor XC a m $pad_collector] \
        [resistor XR m b $pad_damping $resistor_width b]]
}

# the block's DC block and base padding capacitors as cells of their own, for their layouts; a
# padding that the block leaves out has no cell
proc hoads::netlist::capacitor_cells {sizes} {
    set cells {}
    foreach name {dc_block pad_base} key {block_in pad_base} {
        if {[dict get $sizes $key] >= [mim_least]} {
            lappend cells [dict create name $name ports {a b} instances [list [capacitor XC a b [dict get $sizes $key]]]]
        }
    }
    return $cells
}

# every cell of the block, leaves first
proc hoads::netlist::cells {sizes} {
    set cells [list [gain_cell gain_cell [dict get $sizes nx]]]
    if {[dict exists $sizes nx_first] && [dict get $sizes nx_first] != [dict get $sizes nx]} {
        lappend cells [gain_cell gain_cell_first [dict get $sizes nx_first]]
    }
    lappend cells [gate_termination $sizes] [drain_termination $sizes] [bias $sizes]
    if {[dict get $sizes pad_collector] >= [mim_least]} {
        lappend cells [pad_collector $sizes]
    }
    lappend cells [block_cell $sizes]
    return $cells
}

proc hoads::netlist::spice_cell {cell} {
    set lines [list ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    foreach instance [dict get $cell instances] {
        set words [list [dict get $instance name] {*}[dict get $instance pins] [dict get $instance model]]
        foreach {key value} [dict get $instance params] {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines ".ends [dict get $cell name]"
    join $lines \n
}

proc hoads::netlist::block {sizes} {
    set text [list "* distributed_lna as sized by hoads size"]
    foreach cell [cells $sizes] {
        lappend text "" [spice_cell $cell]
    }
    return "[join $text \n]\n"
}

# Every device of a cell and the cells below it, each as {path model nets}, with nets named as
# ngspice names them from the top: a net of the top cell as it is, an inner net as x1.x2.net.
proc hoads::netlist::flat {cells top} {
    set byname [dict create]
    foreach cell $cells {
        dict set byname [dict get $cell name] $cell
    }
    if {![dict exists $byname $top]} {
        fail "no cell $top"
    }
    flat_walk $byname $top {} [dict create] 0
}

proc hoads::netlist::flat_walk {byname name prefix mapping depth} {
    if {$depth > 16} {
        fail "cell $name is nested more than 16 deep"
    }
    set cell [dict get $byname $name]
    set devices {}
    foreach instance [dict get $cell instances] {
        set nets {}
        foreach pin [dict get $instance pins] {
            if {[dict exists $mapping $pin]} {
                lappend nets [dict get $mapping $pin]
            } else {
                lappend nets [string tolower $prefix$pin]
            }
        }
        set path [string tolower $prefix[dict get $instance name]]
        if {[dict get $instance kind] eq "cell"} {
            set model [dict get $instance model]
            if {![dict exists $byname $model]} {
                fail "instance $path of cell $name names no known cell $model"
            }
            set ports [dict get $byname $model ports]
            if {[llength $ports] != [llength $nets]} {
                fail "instance $path has [llength $nets] pins and cell $model [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flat_walk $byname $model $path. $inner [expr {$depth + 1}]]
        } else {
            lappend devices [list $path [dict get $instance model] $nets]
        }
    }
    return $devices
}
