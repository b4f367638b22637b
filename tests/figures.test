package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests figures]
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads measure.tcl]
set cases [file join $root tests cases figures]
set script [file join $root benches figures.tcl]
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE
set env(PDK) ihp-sg13g2

# A case folder is copied into the run folder first, its fast_ramp.txt and slow_ramp.txt as the
# fast.raw and slow.raw that the startup bench writes, because raw files are kept out of git.
proc run_folder {folder} {
    global cases rundir
    set run [file join $rundir $folder]
    file delete -force $run
    file mkdir $run
    foreach path [glob -nocomplain -directory [file join $cases $folder] *] {
        set name [file tail $path]
        regsub {^(fast|slow)_ramp\.txt$} $name {\1.raw} name
        file copy $path [file join $run $name]
    }
    return $run
}

# exit status, figures printed, and the first line of the message of a failed run
proc figures {kind folder {netlist cells.spice}} {
    global cases script
    set status 0
    if {[catch {exec [info nameofexecutable] $script $kind [run_folder $folder] \
            [file join $cases $netlist] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set printed {}
    set message {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend printed $name $value
        } elseif {[string match figures:* $line] && $message eq {}} {
            set message $line
        }
    }
    list $status $printed $message
}

# the worst device wherever it stands
test dc-vce-first {the largest VCE is found on the first HBT of the netlist} -body {
    figures dc first
} -result {0 {vce_max_v 1.2} {}}

test dc-vce-later {the largest VCE is found on an HBT inside a subcircuit further down} -body {
    figures dc second
} -result {0 {vce_max_v 1.3} {}}

test dc-garbled {a garbled operating point is an error} -body {
    figures dc garbled
} -match glob -result {1 {} {figures: measure: *line not understood*}}

test dc-missing {a run without an operating point is an error} -body {
    figures dc no_such_run
} -match glob -result {1 {} {figures: *}}

# the least ratio and the largest MOS voltage, in either ramp
test startup-slow-lower {the slow ramp ends at 0.899 of the operating point's current, just past 0.9} -body {
    figures startup slow_low
} -result {0 {startup_icc_ratio 0.899 mos_vmax_lv_v 1} {}}

test startup-fast-lower {the fast ramp ends lower and holds the largest MOS voltage} -body {
    figures startup fast_low
} -result {0 {startup_icc_ratio 0.899 mos_vmax_lv_v 1.7} {}}

test startup-slow-spread {the largest MOS voltage is found during the slow ramp} -body {
    figures startup slow_spread
} -result {0 {startup_icc_ratio 0.95 mos_vmax_lv_v 1.8} {}}

test startup-short-ramp {a ramp that ends short of the supply is an error} -body {
    figures startup short_ramp
} -match glob -result {1 {} {figures: the slow ramp ends at 1.9*}}

test startup-no-current {a ramp without the supply current is an error} -body {
    figures startup no_current
} -match glob -result {1 {} {figures: slow.raw has no i(vcc)}}

test startup-garbled {a garbled value in a ramp is an error} -body {
    figures startup garbled_raw
} -match glob -result {1 {} {figures: spice: *"1.0V" at point 1 is not a number}}

test startup-cut {a ramp file cut short is an error} -body {
    figures startup cut_raw
} -match glob -result {1 {} {figures: spice: *holds 20 values, not 3 points of 7 variables}}

test startup-hv {an hv device is refused while no row covers it} -body {
    figures startup hv hv/cells.spice
} -match glob -result {1 {} {figures: xdut.xinner.xm1 is an hv device*}}

# the least mu past a point at 1 MHz where both ports reflect (mu 0.985 there), with matched pads at
# 2 and 10 GHz for mu_band, and a decay of
# e^(-t / 0.25 ns) from the step, about 69 dB after 2 ns on its 10 ps grid
test stability-just-over {mu of 1.001 at 1 GHz is the figure, and the log names its frequency} -body {
    set output [exec [info nameofexecutable] $script stability [run_folder stability_over] \
        [file join $cases cells.spice] 2>@1]
    list [regexp -inline {mu_min = \S+} $output] [regexp -inline {least mu at \S+ Hz} $output] \
        [regexp {ring_decay_db = 69\.\d+} $output]
} -result {{{mu_min = 1.001}} {{least mu at 1e+09 Hz}} 1}

test stability-just-under {mu of 0.999 at 1 GHz is the figure} -body {
    lindex [figures stability stability_under] 1 1
} -result 0.999001

test stability-garbled {a garbled S-parameter table is an error} -body {
    figures stability stability_garbled
} -match glob -result {1 {} {figures: measure: *"0.4995x" is not a number}}

# Past the reflecting point at 1 MHz (mu 0.9852) come a lossless through at 1 GHz (both power
# sums 0.985, mu = 1 / 0.985), matched pads at 2 and 10 GHz (mu 4), the same through at 20 GHz
# and, at 50 GHz, an amplifier with S11 = 0.9, S21 = 10, S12 = 0.1 and S22 = 0.2 (D = -0.82,
# mu = 0.19 / 1.938). mu_min leaves out both throughs and the reflector and takes the amplifier.
# mu_band counts from 3.1 GHz and below 40 GHz, so it takes the through at 20 GHz.
test stability-band {mu_min and mu_band with their frequencies in GHz} -body {
    lrange [lindex [figures stability stability_through] 1] 0 7
} -result [list mu_min [format %.6g [expr {0.19 / 1.938}]] mu_min_ghz 50 \
    mu_band [format %.6g [expr {1.0 / 0.985}]] mu_band_ghz 20]

test stability-band-none {a sweep with no point below 40 GHz is an error} -body {
    figures stability stability_high
} -match glob -result {1 * {figures: measure: no frequency from 3.1 to 40.0 GHz*}}

# The list that the startup deck saves. A stale list is left in the run folder first, because
# a failed listing must leave none for the deck to source.
proc saved {netlist} {
    global cases script
    set run [run_folder first]
    set path [file join $run vectors.ngs]
    set channel [open $path w]
    puts $channel "*ng_script\nset vectors = ( all )"
    close $channel
    set status 0
    if {[catch {exec [info nameofexecutable] $script startup_save $run [file join $cases $netlist] 2>@1} output]} {
        set status 1
    }
    set lines {}
    if {[file exists $path]} {
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    list $status $lines [lindex [split $output \n] 0]
}

test startup-save-lv {the supply and each terminal net of the lv PMOS are listed once} -body {
    saved cells.spice
} -result {0 {*ng_script {set vectors = ( i(vcc) v(vcc) v(out) v(xdut.mid) )}} {}}

test startup-save-none {a block without lv MOS devices lists the supply alone} -body {
    saved bipolar/cells.spice
} -result {0 {*ng_script {set vectors = ( i(vcc) v(vcc) )}} {}}

test startup-save-missing {a missing netlist is an error and leaves no list} -body {
    saved no_such.spice
} -match glob -result {1 {} {figures: spice: cannot read *no_such.spice}}

test startup-save-garbled {a netlist with an unclosed subcircuit is an error and leaves no list} -body {
    saved unended/cells.spice
} -match glob -result {1 {} {figures: spice: *.subckt small has no .ends}}

test usage {an unknown bench is refused} -body {
    figures nokind first
} -match glob -result {2 {} {}}

# The DC power of the dc bench against a hand sum of the branches that the block draws from
# vcc: the collector termination, the three PMOS mirror devices, the start-up resistor and the
# diode stack's feed, each measured through its own 0 V source at the typical corner, 27 C and 2.0 V.
test dc-power-hand-sum {the bench's DC power equals the supply times the sum of the branch currents} -body {
    global root kit
    set netlist [file join $root build size distributed_lna.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run hoads size first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set branches {}
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {[string match X* $name] && $model in {rppd sg13_lv_pmos} && "vcc" in [lrange $words 1 end-1]} {
            if {$name in $branches} {
                error "two devices named $name draw from vcc"
            }
            set node vcc_[string tolower $name]
            set words [lmap word $words {expr {$word eq "vcc" ? $node : $word}}]
            lappend lines [join $words] "V$name vcc $node 0"
            lappend branches $name
        } else {
            lappend lines $line
        }
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $root benches dc.sp]]
    set bench [read $channel]
    close $channel
    set folder [file join $rundir power]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* DC power by branches" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerRES.lib] res_typ" ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".include [file join $root models spiral.lib]" [join $lines \n] ".param vdd=2.0" ".temp 27" \
        [join [lrange [split $bench \n] 1 end] \n]] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set op [hoads::measure::operating_point [file join $folder op.txt]]
    set sum 0.0
    foreach branch $branches {
        set found [dict keys $op "v.*.v[string tolower $branch]#branch"]
        if {[llength $found] != 1} {
            error "no single current of $branch in the run:\n$output"
        }
        set sum [expr {$sum + [dict get $op [lindex $found 0]]}]
    }
    if {![regexp {pdc_mw = (\S+)} $output -> pdc]} {
        error "no pdc_mw in the run:\n$output"
    }
    set hand [expr {2.0 * $sum * 1e3}]
    puts [format "DC power at the typical corner, 27 C, 2.0 V: %.4f mW from the bench, %.4f mW from %d branches" \
        $pdc $hand [llength $branches]]
    expr {abs($pdc / $hand - 1.0) < 1e-3}
} -result 1

cleanupTests
