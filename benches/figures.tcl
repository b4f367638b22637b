# tclsh benches/figures.tcl BENCH ?FOLDER? ?NETLIST?
# Figures of one bench run, from its deck run.sp, the cells it simulated and what it wrote. signoff
# runs it after each run with SIGNOFF_DIR and SIGNOFF_NETLIST set, and the tests name both.
# startup_save prints nothing and writes the list of vectors that the startup deck saves.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib hoads spice.tcl]
source [file join $root lib hoads measure.tcl]

namespace eval figures {
    variable lv {sg13_lv_nmos sg13_lv_pmos}
    variable hv {sg13_hv_nmos sg13_hv_pmos}
}

proc figures::devices {folder netlist} {
    set cells [hoads::spice::subcircuits $netlist]
    hoads::spice::flatten $cells [hoads::spice::deck_instance [file join $folder run.sp] xdut]
}

proc figures::voltage {values net} {
    if {$net eq "0"} {
        return 0.0
    }
    if {![dict exists $values $net]} {
        error "no voltage for net $net"
    }
    dict get $values $net
}

# the largest collector-emitter voltage of any npn13G2, with its device
proc figures::vce_max {devices values} {
    set largest {}
    foreach device $devices {
        lassign $device path model nets
        if {$model ne "npn13g2"} {
            continue
        }
        lassign $nets collector base emitter
        set vce [expr {[voltage $values $collector] - [voltage $values $emitter]}]
        if {$largest eq {} || $vce > [lindex $largest 0]} {
            set largest [list $vce $path]
        }
    }
    if {$largest eq {}} {
        error "the block holds no npn13G2"
    }
    return $largest
}

# the largest voltage between two terminals of any lv MOS device, with its device
proc figures::mos_max {devices values} {
    variable lv
    variable hv
    set largest {}
    foreach device $devices {
        lassign $device path model nets
        if {$model in $hv} {
            error "$path is an hv device, and the configuration has no row for hv devices"
        }
        if {$model ni $lv} {
            continue
        }
        set terminals [lmap net $nets {voltage $values $net}]
        set spread [expr {[tcl::mathfunc::max {*}$terminals] - [tcl::mathfunc::min {*}$terminals]}]
        if {$largest eq {} || $spread > [lindex $largest 0]} {
            set largest [list $spread $path]
        }
    }
    return $largest
}

# node voltages of one point of a raw file, named as in the netlist
proc figures::raw_values {names row} {
    set values [dict create]
    foreach name $names value $row {
        if {[regexp {^v\((.*)\)$} $name -> net]} {
            dict set values $net $value
        } else {
            dict set values $name $value
        }
    }
    return $values
}

proc figures::dc {folder netlist} {
    set devices [devices $folder $netlist]
    lassign [vce_max $devices [hoads::measure::operating_point [file join $folder op.txt]]] vce path
    puts stderr "largest VCE: $path"
    puts [format "vce_max_v = %.6g" $vce]
}

# the supply and the terminals of every lv MOS device, all that the startup figures read
proc figures::startup_vectors {devices} {
    variable lv
    set vectors {i(vcc) v(vcc)}
    foreach device $devices {
        lassign $device path model nets
        if {$model ni $lv} {
            continue
        }
        foreach net $nets {
            if {$net ne "0" && "v($net)" ni $vectors} {
                lappend vectors "v($net)"
            }
        }
    }
    return $vectors
}

# The startup deck sources vectors.ngs and saves only what it lists, because an extracted block
# writes about 120 MB of raw files at each point otherwise. The old file goes first, so a failed
# listing leaves none and the deck's source stops ngspice.
proc figures::startup_save {folder netlist} {
    set path [file join $folder vectors.ngs]
    file delete $path $path.part
    set vectors [startup_vectors [devices $folder $netlist]]
    set channel [open $path.part w]
    puts $channel "*ng_script"
    puts $channel "set vectors = ( $vectors )"
    close $channel
    file rename $path.part $path
}

proc figures::startup {folder netlist} {
    set devices [devices $folder $netlist]
    set op [hoads::measure::operating_point [file join $folder op.txt]]
    if {![dict exists $op vcc#branch]} {
        error "the operating point has no supply current"
    }
    set icc [expr {-[dict get $op vcc#branch]}]
    if {$icc <= 0} {
        error "the operating point draws no supply current"
    }
    set largest [mos_max $devices $op]
    set wanted [startup_vectors $devices]
    set ratio {}
    foreach ramp {fast slow} {
        lassign [hoads::spice::raw [file join $folder $ramp.raw] $wanted] names rows
        foreach name {i(vcc) v(vcc)} {
            if {$name ni $names} {
                error "$ramp.raw has no $name"
            }
        }
        set last [raw_values $names [lindex $rows end]]
        if {abs([dict get $last vcc] - [voltage $op vcc]) > 1e-3} {
            error "the $ramp ramp ends at [dict get $last vcc] V, not at the operating point's [voltage $op vcc] V"
        }
        set end [expr {-[dict get $last i(vcc)] / $icc}]
        puts stderr "$ramp ramp: [format %.6g [expr {-[dict get $last i(vcc)]}]] A at the end,\
            [format %.6g $icc] A at the operating point"
        if {$ratio eq {} || $end < $ratio} {
            set ratio $end
        }
        foreach row $rows {
            set spread [mos_max $devices [raw_values $names $row]]
            if {$spread ne {} && ($largest eq {} || [lindex $spread 0] > [lindex $largest 0])} {
                set largest $spread
            }
        }
    }
    if {$largest eq {}} {
        error "the block holds no lv MOS device"
    }
    puts stderr "largest MOS voltage: [lindex $largest 1]"
    puts [format "startup_icc_ratio = %.6g" $ratio]
    puts [format "mos_vmax_lv_v = %.6g" [lindex $largest 0]]
}

# the RF benches: each band and tolerance is the specification's
proc figures::sparam {folder netlist} {
    set rows [hoads::measure::table [file join $folder sp.txt] 5]
    puts [format "s21_avg_db = %.6g" [hoads::measure::average $rows 2 3.1e9 8e9]]
    puts [format "s21_ripple_db = %.6g" [hoads::measure::ripple $rows 2 3.1e9 8e9]]
    puts [format "s11_max_db = %.6g" [hoads::measure::maximum $rows 1 3.5e9 8e9]]
    puts [format "s22_max_db = %.6g" [hoads::measure::maximum $rows 4 3.1e9 8e9]]
    puts [format "s12_max_db = %.6g" [hoads::measure::maximum $rows 3 3.1e9 8e9]]
    puts [format "flat_to_ghz = %.6g" [expr {[hoads::measure::flat_to $rows 2 3.1e9 8e9 1.5] / 1e9}]]
}

proc figures::bandedge {folder netlist} {
    set rows [hoads::measure::table [file join $folder band.txt] 4]
    puts [format "f3db_ghz = %.6g" [expr {[hoads::measure::upper_edge $rows 1 3.1e9 8e9 3.0] / 1e9}]]
    puts [format "line_delay_ps = %.6g" [expr {[hoads::measure::group_delay $rows 2 3 3.1e9 8e9] * 1e12}]]
}

# nf_upper is the mean from 8 GHz to the sweep's last frequency, the spec's upper band edge
proc figures::noise {folder netlist} {
    set rows [hoads::measure::table [file join $folder noise.txt] 2]
    set edge [lindex $rows end 0]
    if {$edge <= 8e9} {
        error "the noise sweep ends at [format %g $edge] Hz, not above 8 GHz"
    }
    puts [format "nf_avg_db = %.6g" [hoads::measure::nf_average $rows 3.1e9 8e9]]
    puts [format "nf_upper_db = %.6g" [hoads::measure::nf_average $rows 8e9 $edge]]
    puts [format "nf_upper_ghz = %.6g" [expr {$edge / 1e9}]]
}

# Least mu over the sweep, least mu from 3.1 to 40 GHz at every point, and the decay 2 ns after
# the step at 0.5 ns. mu_band starts at the rows' lower band edge, because below it the DC blocks
# turn both ports into near lossless reflectors, where mu reads 1 within 1e-5 either side.
proc figures::stability {folder netlist} {
    set rows [hoads::measure::table [file join $folder stability.txt] 9]
    lassign [hoads::measure::mu_min $rows] mu frequency
    puts stderr "least mu at [format %.4g $frequency] Hz"
    puts [format "mu_min = %.6g" $mu]
    puts [format "mu_min_ghz = %.6g" [expr {$frequency / 1e9}]]
    lassign [hoads::measure::mu_band $rows 3.1e9 40e9] mu frequency
    puts [format "mu_band = %.6g" $mu]
    puts [format "mu_band_ghz = %.6g" [expr {$frequency / 1e9}]]

    set rows [hoads::measure::table [file join $folder step.txt] 2]
    puts [format "ring_decay_db = %.6g" [hoads::measure::ring_decay $rows 0.5e-9 2.5e-9]]
}

# output power of the fundamental over the last ten of the twenty periods of each drive level
proc figures::compression {folder netlist} {
    set text [hoads::measure::text [file join $folder levels.txt]]
    if {![regexp {levels = ([-0-9. ]+)} $text -> levels] || [llength $levels] < 2} {
        error "levels.txt lists no drive levels"
    }
    set rows [hoads::measure::table [file join $folder drive.txt] 2]
    set period [expr {1.0 / 6e9}]
    set pairs {}
    foreach input $levels index [lsearch -all $levels *] {
        set from [expr {(20 * $index + 10) * $period}]
        set to [expr {(20 * $index + 20) * $period}]
        set amplitude [hoads::measure::amplitude $rows 6e9 $from [expr {$to - 0.01 * $period}]]
        set output [expr {10.0 * log10($amplitude * $amplitude / 100.0) + 30.0}]
        puts stderr [format "drive %s dBm: %.3f dBm out" $input $output]
        lappend pairs [list $input $output]
    }
    puts [format "op1db_dbm = %.6g" [hoads::measure::compression $pairs]]
}

set kind [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
set netlist [expr {[llength $argv] > 2 ? [lindex $argv 2] : [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]}]
set kinds {dc startup startup_save sparam bandedge noise stability compression}
if {$kind ni $kinds || $folder eq "" || $netlist eq ""} {
    puts stderr "usage: tclsh benches/figures.tcl [join $kinds |] ?FOLDER? ?NETLIST?, or with SIGNOFF_DIR and SIGNOFF_NETLIST set"
    exit 2
}
if {[catch {figures::$kind $folder $netlist} message]} {
    puts stderr "figures: $message"
    exit 1
}
