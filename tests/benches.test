package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests benches]
file mkdir $rundir
configure {*}$argv

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases benches]
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE
set env(PDK) ihp-sg13g2

# A bench deck as signoff runs it, with a known circuit in place of the block at the typical
# corner, then its figures from benches/figures.tcl: a dict of what the script printed.
proc bench {name kind netlist {temperature 27}} {
    global root kit cases rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    set models [file join $kit libs.tech ngspice models]
    set channel [open [file join $root benches $kind.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* $kind bench on [file rootname $netlist]" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerRES.lib] res_typ" ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=2.0" ".temp $temperature" ".include [file join $root models spiral.lib]" \
        ".include [file join $cases $netlist]" {*}$body] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o run.log run.sp} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set output [exec [info nameofexecutable] [file join $root benches figures.tcl] $kind $folder \
        [file join $cases $netlist] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# a 50 ohm resistor between the ports: S11 = S22 = 1/3 (-9.542 dB), S21 = S12 = 2/3 (-3.522 dB)
test sparam-series {the sparam bench reads a series resistor as the hand figures} -body {
    set figures [bench series sparam series.spice]
    list [format %.3f [dict get $figures s21_avg_db]] [format %.3f [dict get $figures s11_max_db]] \
        [format %.3f [dict get $figures s22_max_db]] [format %.3f [dict get $figures s12_max_db]] \
        [expr {[dict get $figures s21_ripple_db] < 1e-6}] [dict get $figures flat_to_ghz]
} -result {-3.522 -9.542 -9.542 -3.522 1 12}

# a matched pad of loss 4 at T: NF = 1 + 3 T/290, 5.330 dB at -40 C, 6.133 dB at 27 C, 7.092 dB at 125 C
test noise-pad {the noise bench reads a matched pad within 0.05 dB of the hand figures at three temperatures} -body {
    lmap temperature {-40 27 125} reference {5.330 6.133 7.092} {
        near [dict get [bench pad_$temperature noise pad.spice $temperature] nf_avg_db] $reference 0.05
    }
} -result {1 1 1}

# the matched pad has mu = 1 / |S12 S21| = 4 at every frequency, leads included, because the
# ports take the block's ground
test stability-pad {the stability bench reads mu of a matched pad as 4} -body {
    format %.3f [dict get [bench pad_stability stability pad.spice] mu_min]
} -result 4.000

# a series 2.5 pF between two 50 ohm ports decays with 100 ohm x 2.5 pF = 0.25 ns, so 2 ns after
# the step the output is 20 log(e) x 8 = 69.5 dB down; the 10 ps edge costs under 0.2 dB
test stability-decay {the stability bench reads the decay of a coupling capacitor within 0.5 dB} -body {
    set value [dict get [bench coupling stability coupling.spice] ring_decay_db]
    list [near $value 69.5 0.5] [format %.1f $value]
} -match glob -result {1 *}

# S21 = 1 / (1 + j f / 20 GHz); its mean over 3.1 to 8 GHz and the 3 dB edge below it, by hand
test bandedge-lowpass {the bandedge bench reads the edge of a low-pass within 0.05 GHz} -body {
    set sum 0.0
    for {set index 0} {$index < 99} {incr index} {
        set f [expr {3.1 + 4.9 * $index / 98.0}]
        set sum [expr {$sum - 10.0 * log10(1.0 + ($f / 20.0) ** 2)}]
    }
    set mean [expr {$sum / 99.0}]
    set edge [expr {20.0 * sqrt(10.0 ** ((3.0 - $mean) / 10.0) - 1.0)}]
    set value [dict get [bench lowpass bandedge lowpass.spice] f3db_ghz]
    list [near $value $edge 0.05] [format %.2f $edge]
} -result {1 21.52}

# The limiter's output is 0.1 V tanh(x) at x = v(in) / 0.1 V, with 0 dB of small-signal gain. Its
# output 1 dB compression point follows from the fundamental of tanh(x sin t), summed here.
test compression-limiter {the compression bench reads a tanh limiter within 1 dB of its 1 dB point} -body {
    set pi [expr {acos(-1)}]
    proc fundamental {x} {
        set pi [expr {acos(-1)}]
        set sum 0.0
        for {set step 0} {$step < 2000} {incr step} {
            set angle [expr {($step + 0.5) * $pi / 2000}]
            set sum [expr {$sum + tanh($x * sin($angle)) * sin($angle)}]
        }
        expr {2.0 * $sum / 2000}
    }
    set low 0.01
    set high 3.0
    for {set step 0} {$step < 60} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        if {[fundamental $x] / $x > 10.0 ** (-1.0 / 20.0)} {
            set low $x
        } else {
            set high $x
        }
    }
    set amplitude [expr {0.1 * [fundamental $x]}]
    set hand [expr {10.0 * log10($amplitude * $amplitude / 100.0) + 30.0}]
    set value [dict get [bench limiter compression limiter.spice] op1db_dbm]
    list [near $value $hand 1.0] [format %.2f $hand]
} -match glob -result {1 *}

cleanupTests
