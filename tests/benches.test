package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests benches]
file mkdir $rundir
configure {*}$argv

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases benches]
source [file join $root lib hoads measure.tcl]
source [file join $root lib hoads files.tcl]
source [file join $root lib hoads simulate.tcl]
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE
set env(PDK) ihp-sg13g2

# the lead bench takes the figures of the stability bench
set posts [dict create stability_lead stability]

# A bench deck as signoff runs it, with a known circuit in place of the block at the typical
# corner, then its figures from benches/figures.tcl: a dict of what the script printed.
# parameters replaces the value of each named .param line of the deck, which must hold it.
proc bench {name kind netlist {temperature 27} {parameters {}} {band band.spice}} {
    global root kit cases rundir posts
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    set models [file join $kit libs.tech ngspice models]
    set channel [open [file join $root benches $kind.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    dict for {parameter value} $parameters {
        set found [lsearch -all -regexp $body "^\\.param $parameter="]
        if {[llength $found] != 1} {
            error "$kind.sp has [llength $found] .param lines for $parameter, not one"
        }
        lset body [lindex $found 0] ".param $parameter=$value"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* $kind bench on [file rootname $netlist]" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerRES.lib] res_typ" ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".param vdd=2.0" ".temp $temperature" ".include [file join $root models spiral.lib]" \
        ".include [file join $cases $band]" \
        ".include [file join $cases $netlist]" {*}$body] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o run.log run.sp} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set post [expr {[dict exists $posts $kind] ? [dict get $posts $kind] : $kind}]
    set output [exec [info nameofexecutable] [file join $root benches figures.tcl] $post $folder \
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

# complex numbers as {real imaginary}
namespace eval complex {}

proc complex::sum {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex::difference {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc complex::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex::quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc complex::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc complex::conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

# The stage of lead.spice by hand, or turned round as in lead_reversed.spice: its Z parameters to
# vss, then the common ground impedance added to all four, then S at 50 ohm. The common impedance
# is the lead in parallel with the supply's return, Rb and the 1 nH bond wire to the bench's source.
proc lead_stage {frequency lead {gm 40e-3} {reversed 0}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set lowpass [list 1.0 [expr {$omega * 10.0 * 0.1e-12}]]
    set y11 [complex::sum [list [expr {1.0 / 300}] 0.0] \
        [complex::quotient [list 0.0 [expr {$omega * 0.1e-12}]] $lowpass]]
    set y21 [complex::quotient [list [expr {-$gm}] 0.0] $lowpass]
    set y22 [list [expr {1.0 / 40}] 0.0]

    set z11 [complex::quotient {1.0 0.0} $y11]
    set z12 {0.0 0.0}
    set z21 [complex::quotient [complex::product {-1.0 0.0} $y21] [complex::product $y11 $y22]]
    set z22 [complex::quotient {1.0 0.0} $y22]
    if {$reversed} {
        lassign [list $z22 $z21 $z12 $z11] z11 z12 z21 z22
    }

    set common {0.0 0.0}
    if {$lead > 0} {
        set wire [list 0.0 [expr {$omega * $lead}]]
        set supply [list 1e3 [expr {$omega * 1e-9}]]
        set common [complex::quotient [complex::product $wire $supply] [complex::sum $wire $supply]]
    }
    foreach name {z11 z12 z21 z22} {
        set $name [complex::sum [set $name] $common]
    }

    set z0 {50.0 0.0}
    set loop [complex::product $z12 $z21]
    set denominator [complex::difference \
        [complex::product [complex::sum $z11 $z0] [complex::sum $z22 $z0]] $loop]
    set s11 [complex::quotient [complex::difference \
        [complex::product [complex::difference $z11 $z0] [complex::sum $z22 $z0]] $loop] $denominator]
    set s22 [complex::quotient [complex::difference \
        [complex::product [complex::sum $z11 $z0] [complex::difference $z22 $z0]] $loop] $denominator]
    set s21 [complex::quotient [complex::product {100.0 0.0} $z21] $denominator]
    set s12 [complex::quotient [complex::product {100.0 0.0} $z12] $denominator]
    list $s11 $s21 $s12 $s22
}

# Edwards-Sinsky mu of each port
proc edwards_sinsky {s11 s21 s12 s22} {
    set loop [complex::product $s12 $s21]
    set determinant [complex::difference [complex::product $s11 $s22] $loop]
    set first [expr {(1.0 - [complex::magnitude $s11] ** 2) / ([complex::magnitude [complex::difference \
        $s22 [complex::product $determinant [complex::conjugate $s11]]]] + [complex::magnitude $loop])}]
    set second [expr {(1.0 - [complex::magnitude $s22] ** 2) / ([complex::magnitude [complex::difference \
        $s11 [complex::product $determinant [complex::conjugate $s22]]]] + [complex::magnitude $loop])}]
    list $first $second
}

# the frequencies of sp dec 50 1meg 300g
proc sweep {} {
    set frequencies {}
    for {set index 0} {1e6 * 10.0 ** ($index / 50.0) <= 300e9 * (1.0 + 1e-9)} {incr index} {
        lappend frequencies [expr {1e6 * 10.0 ** ($index / 50.0)}]
    }
    return $frequencies
}

# least mu of the stage by hand over the sweep, with its frequency, both ports' mu and S there
proc lead_mu {lead {gm 40e-3} {reversed 0}} {
    set least {}
    foreach frequency [sweep] {
        set parameters [lead_stage $frequency $lead $gm $reversed]
        set value [tcl::mathfunc::min {*}[edwards_sinsky {*}$parameters]]
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value $frequency [edwards_sinsky {*}$parameters] $parameters]
        }
    }
    return $least
}

# the row of the bench's stability.txt at one frequency, as S11 S21 S12 S22
proc bench_sparameters {name frequency} {
    global rundir
    foreach row [hoads::measure::table [file join $rundir $name stability.txt] 9] {
        if {abs([lindex $row 0] / $frequency - 1.0) < 1e-6} {
            lassign $row - r11 i11 r21 i21 r12 i12 r22 i22
            return [list [list $r11 $i11] [list $r21 $i21] [list $r12 $i12] [list $r22 $i22]]
        }
    }
    error "stability.txt of $name has no row at $frequency Hz"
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

# nf_upper of the same pad: the mean from 8 GHz to the sweep's end, which is the band edge of the
# included band file, 10.6 GHz as uwb.spec gives it, or 12 GHz
test noise-pad-upper {the noise bench reads the pad's NF from 8 GHz to the band edge, wherever the edge lies} -body {
    set uwb [bench pad_upper noise pad.spice 125]
    set wide [bench pad_upper_12 noise pad.spice 125 {} band_12.spice]
    list [near [dict get $uwb nf_upper_db] 7.092 0.05] [dict get $uwb nf_upper_ghz] \
        [near [dict get $wide nf_upper_db] 7.092 0.05] [dict get $wide nf_upper_ghz]
} -result {1 10.6 1 12}

# a band edge below 8 GHz leaves nf_upper nothing to average, and the figures fail
test noise-upper-low-edge {a noise sweep that ends at 8 GHz or below fails} -body {
    catch {bench pad_upper_low noise pad.spice 27 {} band_low.spice} message
    string match {*the noise sweep ends at 7e+09 Hz, not above 8 GHz*} $message
} -result 1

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

# The stage of lead.spice is unilateral, so its only feedback is the 50 pH lead, which brings mu
# below 1 near 42 GHz. The bench and the hand figures solve the same linear network and agree to
# about 1e-6. The tolerance of 1e-3 on mu and 1e-4 on each S-parameter still fails a doubled lead
# (mu 0.372), no lead (1.400), a reversed gm (1.116) or swapped ports (S11 for S22).
test stability-lead {the lead bench reads mu and S of a stage with a common lead as the hand figures} -body {
    lassign [lead_mu 50e-12] hand frequency ports sparameters
    set value [dict get [bench lead stability_lead lead.spice] mu_min]
    set rows [hoads::measure::table [file join $rundir lead stability.txt] 9]
    set grid [lmap row $rows reference [sweep] {expr {abs([lindex $row 0] / $reference - 1.0) < 1e-6}}]
    set agree [lmap computed $sparameters written [bench_sparameters lead $frequency] {
        expr {[complex::magnitude [complex::difference $computed $written]] < 1e-4}
    }]
    list [near $value $hand 1e-3] [format %.4f $hand] [format %.4g $frequency] \
        [expr {[llength $rows] == [llength [sweep]] && 0 ni $grid}] $agree
} -result {1 0.9345 4.169e+10 1 {1 1 1 1}}

# with no lead the stage is unilateral, and mu is 1 / |S11| = 1.4 of the 300 ohm input
test stability-lead-zero {the lead bench with the lead set to zero reads the hand figure of no lead} -body {
    set hand [lindex [lead_mu 0] 0]
    set value [dict get [bench lead_zero stability_lead lead.spice 27 {lead 0}] mu_min]
    list [near $value $hand 1e-3] [format %.4f $hand] [expr {abs($value - [lindex [lead_mu 50e-12] 0]) > 0.1}]
} -result {1 1.4000 1}

# Turning the stage round swaps mu of the two ports, so their least is the same as before and only
# S11 and S22 show the turn.
test stability-lead-reversed {the lead bench reads the reversed stage as the hand figures} -body {
    lassign [lead_mu 50e-12 40e-3 1] hand frequency ports sparameters
    set value [dict get [bench lead_reversed stability_lead lead_reversed.spice] mu_min]
    set written [bench_sparameters lead_reversed $frequency]
    set agree [lmap computed $sparameters simulated $written {
        expr {[complex::magnitude [complex::difference $computed $simulated]] < 1e-4}
    }]
    set forward [lindex [lead_stage $frequency 50e-12] 0]
    list [near $value $hand 1e-3] [format %.4f $hand] [lmap port $ports {format %.4f $port}] $agree \
        [expr {[complex::magnitude [complex::difference [lindex $written 0] $forward]] > 0.1}]
} -result {1 0.9345 {0.9798 0.9345} {1 1 1 1} 1}

# No current of the coupling capacitor returns through the lead, so the decay is the 69.5 dB of
# stability-decay. The stage of lead.spice has time constants of a few picoseconds, so its output at
# 2 ns is at the simulator's floor and has no hand figure.
test stability-lead-decay {the lead bench reads the decay of a coupling capacitor within 0.5 dB} -body {
    set value [dict get [bench coupling_lead stability_lead coupling.spice] ring_decay_db]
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

# The sizing's damping search runs its own deck of the stability_lead bench's circuit. On the stage
# of lead.spice it reads the hand figure that the bench reads, at 50 pH, and at 100 pH the lead
# that the deck was given, not the bench's written 50 pH.
proc sizing_lead {name lead} {
    global root kit cases rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    set corner {name typical process tt hbt typ res typ cap typ}
    hoads::write_file [file join $folder deck.sp] [hoads::simulate::lead_deck $kit [file join $cases lead.spice] \
        [file join $root models spiral.lib] $corner 27 2.0 $lead]
    set errors [hoads::simulate::run $kit [list $folder]]
    if {[dict get $errors $folder] ne ""} {
        error [dict get $errors $folder]
    }
    lindex [hoads::measure::mu_min [hoads::measure::table [file join $folder stability.txt] 9]] 0
}

test sizing-lead-deck {the sizing's lead deck reads the hand mu of the lead stage at 50 and 100 pH} -body {
    list [near [sizing_lead sizing_lead_50 50e-12] [lindex [lead_mu 50e-12] 0] 1e-3] \
        [near [sizing_lead sizing_lead_100 100e-12] [lindex [lead_mu 100e-12] 0] 1e-3] \
        [expr {abs([lindex [lead_mu 100e-12] 0] - [lindex [lead_mu 50e-12] 0]) > 0.1}]
} -result {1 1 1}

test sizing-lead-deck-garbled {a lead that is no inductance is refused} -body {
    list [catch {hoads::simulate::lead_deck /kit net model {name t process tt hbt typ res typ cap typ} 27 2.0 50p} message] $message
} -result {1 {simulate: lead 50p is not an inductance}}

cleanupTests
