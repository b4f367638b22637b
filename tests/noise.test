package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests noise]
file mkdir $rundir
configure {*}$argv

foreach library {files spec measure simulate noise} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases noise]
set env(OMP_NUM_THREADS) 1

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# the noise deck on a case netlist at 290 K, split from 3.1 to 8 GHz
proc split_case {name netlist} {
    global root kit cases rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    set corner {name typical process tt hbt typ res typ cap typ}
    hoads::write_file [file join $folder deck.sp] [hoads::noise::deck $kit [file join $cases $netlist] \
        [file join $root models spiral.lib] $corner 16.85 2.0 3.1e9 8e9 11]
    set errors [hoads::simulate::run $kit [list $folder]]
    if {[dict get $errors $folder] ne ""} {
        error [dict get $errors $folder]
    }
    hoads::noise::split_figure [hoads::noise::raw [file join $folder noise.raw]] 3.1e9 8e9
}

proc shares {figure} {
    lmap pair [lindex $figure 2] {list [lindex $pair 0] [format %.4f [lindex $pair 1]]}
}

# by hand in divider.spice: F = 4, the wire 2 and the resistor across Lb1 1 of F - 1 = 3
test noise-divider {the split of a divider reads the hand shares, the larger first} -body {
    set figure [split_case divider divider.spice]
    list [format %.3f [lindex $figure 0]] [format %.4f [lindex $figure 1]] [shares $figure]
} -result {6.021 4.0000 {{wiring 2.0000} {{resistor across Lb1} 1.0000}}}

# by hand in divider_reversed.spice: F = 4.5, the resistor across Lb1 2 and the wire 1.5
test noise-divider-reversed {with the larger share on the other device, that device comes first} -body {
    set figure [split_case divider_reversed divider_reversed.spice]
    list [format %.3f [lindex $figure 0]] [shares $figure]
} -result {6.532 {{{resistor across Lb1} 2.0000} {wiring 1.5000}}}

# hand-made raw files: the wire's total and one of its generators, and the resistor across Lb1, at
# two points with F - 1 = 3; wire is the share of the output noise power that the wire's total gives
proc raw_case {name wire {names {frequency inoise_spectrum onoise_spectrum onoise_r.xdut.rw1 onoise_r.xdut.rw1_thermal onoise_r.xdut.rxrdi}}} {
    global rundir
    set inoise [expr {sqrt(3.0 * 4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    set lines [list "Title: $name" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: 2" "Variables:"]
    foreach name_ $names index [lsearch -all $names *] {
        lappend lines "\t$index\t$name_\tvoltage-density"
    }
    lappend lines "Values:"
    foreach frequency {4e9 5e9} point {0 1} {
        set values [list $frequency $inoise 1e-9 [expr {sqrt($wire) * 1e-9}] [expr {sqrt($wire) * 1e-9}] [expr {sqrt(1.0 / 3.0) * 1e-9}]]
        lappend lines " $point\t[lindex $values 0]"
        foreach value [lrange $values 1 [expr {[llength $names] - 1}]] {
            lappend lines "\t$value"
        }
    }
    set path [file join $rundir $name.raw]
    hoads::write_file $path "[join $lines \n]\n"
    return $path
}

test noise-sum-within {shares 0.09 % above the output noise pass, and a generator is no device} -body {
    shares [hoads::noise::split_figure [hoads::noise::raw [raw_case within [expr {2.0 / 3.0 + 0.0009}]]] 3e9 6e9]
} -result {{wiring 2.0027} {{resistor across Lb1} 1.0000}}

test noise-sum-past {shares 0.11 % above the output noise fail} -body {
    failure {hoads::noise::split_figure [hoads::noise::raw [raw_case past [expr {2.0 / 3.0 + 0.0011}]]] 3e9 6e9}
} -match glob -result {{HOADS NOISE} *adds up to 1.0011 of the output noise*}

test noise-no-devices {a run without the summary of each device fails} -body {
    failure {hoads::noise::split_figure [hoads::noise::raw [raw_case none 0.0 {frequency inoise_spectrum onoise_spectrum}]] 3e9 6e9}
} -match glob -result {{HOADS NOISE} *no device contribution*}

test noise-truncated {a raw file cut short fails} -body {
    set path [raw_case cut [expr {2.0 / 3.0}]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    hoads::write_file $path [string range $text 0 end-30]
    failure {hoads::noise::raw $path}
} -match glob -result {{HOADS NOISE} *values, not 2 points of 6 variables*}

test noise-missing {a missing raw file fails} -body {
    failure {hoads::noise::raw [file join $rundir no_such.raw]}
} -match glob -result {{HOADS NOISE} *cannot read*}

test noise-band-empty {a band with fewer than two points fails} -body {
    failure {hoads::noise::split_figure [hoads::noise::raw [raw_case band [expr {2.0 / 3.0}]]] 4.5e9 6e9}
} -match glob -result {{HOADS NOISE} *fewer than two points*}

# the report holds the split to the noise bench's own figure at the same point
test noise-report-bench {a split 0.009 dB from the bench's figure is written, one 0.011 dB away fails} -body {
    set figure [hoads::noise::split_figure [hoads::noise::raw [raw_case report [expr {2.0 / 3.0}]]] 3e9 6e9]
    set nf [lindex $figure 0]
    list [regexp {F - 1 is 3.0000} [hoads::noise::report $figure test {typical temp=27 vdd=2.0} [expr {$nf + 0.009}] 0.01 test]] \
        [lindex [failure {hoads::noise::report $figure test {typical temp=27 vdd=2.0} [expr {$nf - 0.011}] 0.01 test}] 0]
} -result {1 {HOADS NOISE}}

test noise-groups {the block's instances fall into their groups, and an unknown one stands alone} -body {
    lmap name {onoise_q.xdut.xcell2_1_xq1.qnpn13g2 onoise_r.xdut.xcell1_2_xq2.rsub onoise_n.xdut.xgate_xrg1.nr1
            onoise_r.xdut.rxgate_xlg1_b3_sub onoise_r.xdut.xgate_xct_0.r1 onoise_n.xdut.xcpd1_xr.nr1
            onoise_r.xdut.xcpd1_xc_0.r1 onoise_n.xdut.xfeed_xrdamp.nr1 onoise_n.xdut.xfeed_xrd.nr1 onoise_r.xdut.rw12
            onoise_r.xdut.xlb2_xline.r1 onoise_r.xdut.xnew.r1} {hoads::noise::group $name}
} -result {{section 2, common-emitter HBT} {section 1, common-base HBT} Rg1 Lg1 {decoupling after Rg2} {resistors under the collector padding} capacitors {supply damping and decoupling} Rd wiring {base line spirals} xnew.r1}

# ASCII order puts rw100_thermal after rw1009, so a generator is told by its device's name, not by order
test noise-totals-order {a generator that sorts after other devices is still no device} -body {
    hoads::noise::totals {frequency onoise_spectrum onoise_r.xdut.rw10 onoise_r.xdut.rw100 onoise_r.xdut.rw1009
        onoise_r.xdut.rw1009_thermal onoise_r.xdut.rw100_thermal {onoise_n.xdut.x.nr1} {onoise_n.xdut.x.nr1_body thermal noise}}
} -result {onoise_n.xdut.x.nr1 onoise_r.xdut.rw10 onoise_r.xdut.rw100 onoise_r.xdut.rw1009}

cleanupTests
