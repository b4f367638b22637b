package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests spice]
configure {*}$argv

source [file join $root lib hoads spice.tcl]
set cases [file join $root tests cases]

proc case {args} {
    global cases
    file join $cases {*}$args
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

test flatten-names {devices are named as ngspice names them, continuation lines joined} -body {
    set cells [hoads::spice::subcircuits [case figures cells.spice]]
    hoads::spice::flatten $cells [hoads::spice::deck_instance [case figures run.sp] xdut]
} -result {{xdut.xq1 npn13g2 {xdut.mid in 0 0}} {xdut.xinner.xq2 npn13g2 {out xdut.mid xdut.xinner.e 0}} {xdut.xinner.xm1 sg13_lv_pmos {out xdut.mid vcc vcc}} {xdut.xr1 rppd {vcc out 0}}}

test subcircuit-no-ends {a subcircuit without .ends is an error} -body {
    failure {hoads::spice::subcircuits [case spice no_ends.spice]}
} -match glob -result {{HOADS SPICE} *.subckt open has no .ends*}

test flatten-loop {a subcircuit that holds itself is refused after a count of levels} -body {
    set cells [hoads::spice::subcircuits [case spice loop.spice]]
    failure {hoads::spice::flatten $cells [hoads::spice::deck_instance [case spice loop_deck.sp] xdut]}
} -match glob -result {{HOADS SPICE} *nested more than 32 deep*}

test flatten-ports {an instance whose nets do not fit its subcircuit's ports is an error} -body {
    set cells [hoads::spice::subcircuits [case spice pair.spice]]
    failure {hoads::spice::flatten $cells [hoads::spice::deck_instance [case spice pair_deck.sp] xdut]}
} -match glob -result {{HOADS SPICE} *has 3 nets and pair 2 ports*}

test deck-no-instance {a deck without the instance is an error} -body {
    failure {hoads::spice::deck_instance [case spice pair_deck.sp] xother}
} -match glob -result {{HOADS SPICE} *no instance xother*}

test raw-values {an ASCII raw file gives its names and every point} -body {
    lassign [hoads::spice::raw [case figures slow_low slow_ramp.txt]] names rows
    list [lrange $names 0 2] [llength $rows] [lindex $rows end 2]
} -result {{time v(vcc) i(vcc)} 3 -8.990000000e-03}

test raw-wanted {only the wanted columns are read, in the order asked, without those the file lacks} -body {
    lassign [hoads::spice::raw [case figures slow_low slow_ramp.txt] {v(xdut.mid) i(vcc) v(nowhere)}] names rows
    list $names [lindex $rows 1]
} -result {{v(xdut.mid) i(vcc)} {1.200000000e+00 -5.000000000e-03}}

test raw-wanted-garbled {a garbled value in a wanted column is an error} -body {
    failure {hoads::spice::raw [case spice garbled_out.txt] {v(out)}}
} -match glob -result {{HOADS SPICE} *1.0e+00x*is not a number*}

test raw-garbled {a garbled value is an error when every column is read} -body {
    failure {hoads::spice::raw [case spice garbled_out.txt]}
} -match glob -result {{HOADS SPICE} *1.0e+00x*is not a number*}

test raw-missing {a missing raw file is an error} -body {
    failure {hoads::spice::raw [case figures no_such.raw]}
} -match glob -result {{HOADS SPICE} *cannot read*}

test raw-not-raw {a file that is no raw file is an error} -body {
    failure {hoads::spice::raw [case figures cells.spice]}
} -match glob -result {{HOADS SPICE} *is no ASCII raw file*}

cleanupTests
