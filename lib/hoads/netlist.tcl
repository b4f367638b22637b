package require Tcl 8.6
package provide hoads::netlist 0.1

# SPICE netlist of the sized block, with kit devices, the spiral model and a stand-in bias

namespace eval hoads::netlist {
    # cap_cmim, SG13G2 typical area capacitance, and the largest square drawn as one unit
    variable mim_density 1.5e-3
    variable mim_side_max 70.0
    variable mim_side_min 7.0

    # rppd: sheet resistance, width offset and head resistance of the kit model (res_typ)
    variable rppd_sheet 260.0
    variable rppd_offset 0.006
    variable rppd_head 35.0
    variable rppd_length_min 0.4
}

proc hoads::netlist::fail {message} {
    return -level 2 -code error -errorcode {HOADS NETLIST} "netlist: $message"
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

proc hoads::netlist::spiral_line {name a b geometry} {
    lassign $geometry w s d turns
    format "%s %s %s vss inductor2 w=%su s=%su d=%su nr_r=%d" $name $a $b $w $s $d $turns
}

proc hoads::netlist::mim_line {name a b capacitance} {
    lassign [mim $capacitance] side units
    format "%s %s %s cap_cmim w=%.2fu l=%.2fu m=%d" $name $a $b $side $side $units
}

proc hoads::netlist::rppd_line {name a b resistance width} {
    lassign [rppd_size $resistance $width] width length
    format "%s %s %s vss rppd w=%su l=%su b=0 m=1" $name $a $b $width $length
}

# each cell is a cascode of one or more npn13G2 pairs in parallel; the first cell's
# common-emitter devices may take another emitter count
proc hoads::netlist::cells {nx devices nx_first} {
    set lines {}
    foreach cell {1 2} {
        set emitters [expr {$cell == 1 ? $nx_first : $nx}]
        for {set device 1} {$device <= $devices} {incr device} {
            set suffix [expr {$devices > 1 ? "_$device" : ""}]
            lappend lines \
                "XQ[expr {2 * $cell - 1}]$suffix e$cell b$cell vss vss npn13G2 Nx=$emitters le=0.9u we=0.07u" \
                "XQ[expr {2 * $cell}]$suffix d$cell casc e$cell vss npn13G2 Nx=$nx le=0.9u we=0.07u"
        }
    }
    return $lines
}

# The bias is a stand-in until the bias cell is designed: an ideal current that rises
# with absolute temperature feeds the reference HBT, and the cascode base is held half
# the collector line voltage above the reference's base-emitter voltage.
proc hoads::netlist::block {sizes} {
    dict with sizes {}
    if {$sections != 2} {
        fail "the generators build two sections only, not $sections"
    }
    set lines [list \
        "* distributed_lna as sized by hoads size, with a stand-in bias" \
        ".subckt distributed_lna in out vcc vss" \
        "" \
        "* base line" \
        [mim_line XCin in b0 $block_in] \
        [spiral_line XLb1 b0 b1 $half] \
        [spiral_line XLb2 b1 b2 $full] \
        [spiral_line XLb3 b2 b3 $half] \
        [mim_line XCpb1 b1 vss $pad_base] \
        [mim_line XCpb2 b2 vss $pad_base] \
        "" \
        "* gate termination" \
        [spiral_line XLg1 b3 t1 $lg1] \
        [rppd_line XRg1 b3 t1 $rg1 $resistor_width] \
        [rppd_line XRg2 t1 t2 $rg2 $resistor_width] \
        [mim_line XCt t2 vss $decouple] \
        "" \
        "* gain cells" \
        {*}[cells $nx $devices [expr {[info exists nx_first] ? $nx_first : $nx}]] \
        "" \
        "* collector line, fed through its termination" \
        [rppd_line XRd vcc d0 $rd $resistor_width] \
        [spiral_line XLd1 d0 d1 $half] \
        [spiral_line XLd2 d1 d2 $full] \
        [spiral_line XLd3 d2 d3 $half] \
        [mim_line XCpd1 d1 vss $pad_collector] \
        [mim_line XCpd2 d2 vss $pad_collector] \
        [mim_line XCout d3 out $block_out] \
        "" \
        "* stand-in bias" \
        "XQref t2 t2 vss vss npn13G2 Nx=$nx_ref le=0.9u we=0.07u" \
        [format "Bref vcc t2 I = %.6g * (temper + 273.15) / %.2f" $reference_current $reference_kelvin] \
        "Bcasc cascade vss V = (v(d0) - v(vss)) / 2 + v(t2) - v(vss)" \
        "Rcasc cascade casc 100" \
        [mim_line XCcasc casc vss $decouple] \
        [mim_line XCvcc vcc vss $decouple] \
        ".ends distributed_lna" ""]
    return [join $lines \n]
}
