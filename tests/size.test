package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests size]
file mkdir $rundir
configure {*}$argv

foreach library {files spiral spec equations netlist simulate measure size wiring spread datasheet lead coupling rows power} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases]
set model [file join $root models spiral.lib]
set env(OMP_NUM_THREADS) 1

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# kit model values, by hand from sg13g2_hbt_mod.lib and cornerHBT.lib
#   (4/10)^0.95 = 0.41874, rbx = 6.93 x 0.41874 = 2.9019 ohm, rbi = 22.0 x 0.41874 = 9.2122 ohm
#   rbp = 5.5 (4/10) = 2.2 ohm, re = 7.13 (4/10) = 2.852 ohm, 17.166 ohm in all
#   re at wcs: 2.852 x 1.27 = 3.622 ohm; ikf of one emitter: 0.009 x 0.25 = 2.25 mA
test model-input-resistance {base and emitter resistance of Nx = 10 at the typical corner} -body {
    format %.3f [hoads::size::input_resistance $kit 10 typ]
} -result 17.166

test model-emitter-wcs {the wcs corner scales the emitter resistance by 1.27} -body {
    format %.3f [hoads::size::hbt_parameter $kit re 10 [hoads::size::hbt_corner $kit wcs]]
} -result 3.622

test model-knee {the high-injection knee of one emitter} -body {
    format %.5f [hoads::size::hbt_parameter $kit ikf 1 [hoads::size::hbt_corner $kit typ]]
} -result 0.00225

test model-unknown-name {an expression that names an unknown parameter is an error} -body {
    failure {hoads::size::hbt_parameter [file join $cases size garbled_kit] rbx 10 {vbic_rbx 1.0}}
} -match glob -result {{HOADS SIZE} *names vbic_rbq*}

test model-no-corner {a corner the kit does not define is an error} -body {
    failure {hoads::size::hbt_corner $kit nokit}
} -match glob -result {{HOADS SIZE} *no library hbt_nokit*}

# kit devices of the netlist against a second simulation
test rppd-size {50 ohm at 10 um by hand, and the kit model within 1 %} -body {
    set size [hoads::netlist::rppd_size 50 10]
    set ohms [hoads::size::rppd_resistance $kit [file join $rundir rppd] 50 10 typ 27]
    list $size [within $ohms 50.0 0.01]
} -result {{10 1.65} 1}

# 15 ohm at 10 um would need 0.31 um; the least width is (260 x 0.5 + 70) / 15 = 13.3 um,
# so 13.5 um and (15 - 70 / 13.5) x 13.506 / 260 = 0.51 um
test rppd-widened {a low value takes a wider resistor rather than a body below the kit minimum} -body {
    hoads::netlist::rppd_size 15 10
} -result {13.5 0.51}

# 10 pF at 1.5 fF/um^2 is 6667 um^2, two squares of 57.74 um within the 70 um unit
test mim-size {a 10 pF capacitor by hand} -body {
    hoads::netlist::mim 10e-12
} -result {57.74 2}

test mim-too-small {a capacitor below the smallest square is an error} -body {
    failure {hoads::netlist::mim 50e-15}
} -match glob -result {{HOADS NETLIST} *below the kit minimum*}

test spiral-resistance {the series resistance of the sizing equals the model's R1 at 27 C within 0.1 %} -body {
    set geometry {12.0 2.1 144.59 2}
    set folder [file join $rundir spiral_resistance]
    hoads::size::deck_folder $folder [join [list \
        "* spiral resistance at DC" ".include $model" ".temp 27" \
        "I1 0 p1 dc 1" "X1 p1 0 0 inductor2 w=12u s=2.1u d=144.59u nr_r=2 shunt=0" \
        ".control" "op" "echo \"ohms = \$&v(p1)\" > op.txt" ".endc" ".end" ""] \n]
    hoads::size::simulate $kit [list $folder]
    set ohms [dict get [hoads::measure::values [file join $folder op.txt] ohms] ohms]
    within [hoads::spiral::series_resistance {*}$geometry] $ohms 0.001
} -result 1

test spiral-least-resistance {the spiral of least series resistance is picked in either order of widths} -body {
    set forward [hoads::size::spiral 1.25e-9]
    set saved $hoads::size::spiral_widths
    set hoads::size::spiral_widths [lreverse $saved]
    set backward [hoads::size::spiral 1.25e-9]
    set hoads::size::spiral_widths $saved
    list [dict get $forward geometry] [expr {[dict get $forward geometry] eq [dict get $backward geometry]}]
} -result {{12.0 2.1 144.47 2} 1}

test cell-candidates {cells are tried from one emitter up, then devices of ten in parallel} -body {
    set candidates [hoads::size::cell_candidates]
    list [lindex $candidates 0] [lindex $candidates 9] [lrange $candidates end-1 end]
} -result {{1 1} {10 1} {{10 2} {10 3}}}

# the sizing deck and its figures on a matched resistive pad, with four HBTs named on its divider, by hand:
#   S21 = 20 log(1/2) = -6.0206 dB, no ripple, S11 far below -40 dB
#   NF of a matched pad of loss 4 at T: 1 + 3 T/290, so 5.330 dB at -40 C (233.15 K),
#   6.133 dB at 27 C (300.15 K) and 7.092 dB at 125 C (398.15 K)
#   divider of 3 x 100 ohm from 2.0 V: 13.333 mW, every labelled VCE 0.6667 V
test deck-pad {the sizing deck reads a matched pad as the hand figures at three temperatures} -body {
    set typical [dict create name typical process tt hbt typ res typ cap typ vdd 2.0 temp 27]
    set points [lmap temperature {-40 27 125} {list pad_$temperature $typical $temperature 2.0}]
    set devices {
        {xcell1_1.xq1 npn13G2 {e1 in vss vss}}
        {xcell1_1.xq2 npn13G2 {d1 in e1 vss}}
        {xcell2_1.xq1 npn13G2 {e2 in vss vss}}
        {xcell2_1.xq2 npn13G2 {d2 in e2 vss}}
    }
    set results [hoads::size::runs $kit $model [file join $rundir pad] [contents [file join $cases size pad.spice]] $points $devices]
    set figures [dict get [lindex $results 1] figures]
    list [format %.4f [dict get $figures s21_avg_db]] [expr {[dict get $figures s21_ripple_db] < 1e-4}] \
        [expr {[dict get $figures s11_max_db] < -40}] \
        [lmap result $results {format %.3f [dict get $result figures nf_avg_db]}] \
        [format %.3f [dict get $figures pdc_mw]] [format %.4f [dict get $figures vce_max_v]] \
        [expr {abs([dict get $figures line_delay_ps]) < 0.01}]
} -result {-6.0206 1 1 {5.330 6.133 7.092} 13.333 0.6667 1}

test deck-missing-output {a run whose noise output is gone is an error} -body {
    set folder [file join $rundir pad pad_27]
    file delete [file join $folder noise.txt]
    failure {hoads::size::run_figures $folder {}}
} -match glob -result {{HOADS MEASURE} *noise.txt is missing*}

# step 8 targets: S11 and ripple on typical runs, noise on the slow corner at 125 C and 1.8 V
set spec_point [dict create temp_high 125.0 vdd_low 1.8]

proc result {name corner temperature supply args} {
    set figures [dict create s11_max_db -12.0 s21_ripple_db 0.3 nf_avg_db 3.5]
    foreach {key value} $args {
        dict set figures $key $value
    }
    dict create name $name corner $corner temperature $temperature supply $supply figures $figures
}

proc verdicts {results} {
    global spec_point
    set worst [hoads::size::worst_checks [hoads::size::target_checks $results $spec_point]]
    lsort -stride 2 [dict map {name check} $worst {list [lindex $check 1] [format %.2f [lindex $check 4]]}]
}

test target-just-inside {every target met exactly at its bound} -body {
    verdicts [list [result a typical -40 2.2 s11_max_db -9.5 s21_ripple_db 0.6] [result b slow 125 1.8 nf_avg_db 4.2]]
} -result {nf_avg_db {b 0.00} s11_max_db {a 0.00} s21_ripple_db {a 0.00}}

test target-just-past {every target missed by 0.01 dB} -body {
    verdicts [list [result a typical -40 2.2 s11_max_db -9.49 s21_ripple_db 0.61] [result b slow 125 1.8 nf_avg_db 4.21]]
} -result {nf_avg_db {b -0.01} s11_max_db {a -0.01} s21_ripple_db {a -0.01}}

test target-other-corners {S11 off the typical corner and noise off the hottest, lowest point are not targets} -body {
    verdicts [list [result a typical 125 1.8] [result b fast -40 2.2 s11_max_db -5.0 s21_ripple_db 2.0] \
        [result c slow -40 1.8 nf_avg_db 5.0] [result d slow 125 2.2 nf_avg_db 5.0] [result e slow 125 1.8]]
} -result {nf_avg_db {e 0.70} s11_max_db {a 2.50} s21_ripple_db {a 0.30}}

test target-worst-first {the worst typical run is found when it comes first} -body {
    verdicts [list [result a typical -40 2.2 s11_max_db -9.0] [result b typical 125 1.8 s11_max_db -11.0] [result c slow 125 1.8]]
} -result {nf_avg_db {c 0.70} s11_max_db {a -0.50} s21_ripple_db {a 0.30}}

test target-worst-last {the worst typical run is found when it comes last} -body {
    verdicts [list [result c slow 125 1.8] [result b typical 125 1.8 s21_ripple_db 0.2] [result a typical -40 2.2 s21_ripple_db 0.7]]
} -result {nf_avg_db {c 0.70} s11_max_db {b 2.50} s21_ripple_db {a -0.10}}

test target-no-slow-run {a set of runs without the noise point is an error} -body {
    failure {verdicts [list [result a typical 125 1.8]]}
} -match glob -result {{HOADS SIZE} *no run checks the target nf_avg_db*}

# gate termination: least noise among the candidates that hold S11 at -11 dB and ripple at 0.45 dB
proc candidate {index noise {s11 -12.0} {ripple 0.3}} {
    set figures [dict create \
        noise [dict create nf_avg_db $noise s11_max_db -12.0 s21_ripple_db 0.3] \
        cold [dict create nf_avg_db 2.0 s11_max_db $s11 s21_ripple_db $ripple] \
        hot [dict create nf_avg_db 3.0 s11_max_db -12.0 s21_ripple_db 0.3]]
    dict create index $index termination [dict create rg1 $index] figures $figures
}

test termination-least-first {the quietest candidate is picked when it comes first} -body {
    dict get [hoads::size::pick_termination [list [candidate 1 3.4] [candidate 2 3.6]]] index
} -result 1

test termination-least-last {the quietest candidate is picked when it comes last} -body {
    dict get [hoads::size::pick_termination [list [candidate 1 3.6] [candidate 2 3.4]]] index
} -result 2

test termination-just-past {a quieter candidate 0.01 dB past the S11 or ripple bound is passed over} -body {
    list [dict get [hoads::size::pick_termination [list [candidate 1 3.2 -10.99] [candidate 2 3.6 -11.0]]] index] \
        [dict get [hoads::size::pick_termination [list [candidate 1 3.2 -12.0 0.46] [candidate 2 3.6 -12.0 0.45]]] index]
} -result {2 2}

test termination-none {no candidate within the bounds is a refusal} -body {
    failure {hoads::size::pick_termination [list [candidate 1 3.2 -10.0]]}
} -match glob -result {{HOADS SIZE REFUSED} *no gate termination*}

# a sizing that keeps refused designs records the refusal and goes on with the nearest candidate
proc kept {script} {
    set hoads::size::keep_refused 1
    set hoads::size::refusals {}
    set result [uplevel 1 $script]
    set hoads::size::keep_refused 0
    list $result [llength $hoads::size::refusals]
}

test termination-nearest-first {with no candidate within the bounds the nearest is kept when it comes first} -body {
    kept {dict get [hoads::size::pick_termination [list [candidate 1 3.6 -10.5] [candidate 2 3.2 -10.0]]] index}
} -result {1 1}

test termination-nearest-last {with no candidate within the bounds the nearest is kept when it comes last} -body {
    kept {dict get [hoads::size::pick_termination [list [candidate 1 3.2 -10.0] [candidate 2 3.6 -10.5]]] index}
} -result {2 1}

test termination-nearest-sum {the excess of S11 and of ripple add up} -body {
    kept {dict get [hoads::size::pick_termination [list [candidate 1 3.2 -10.6 0.6] [candidate 2 3.6 -10.5 0.45]]] index}
} -result {2 1}

test termination-nearest-quietest {of two candidates equally far past the bounds the quieter is kept} -body {
    kept {dict get [hoads::size::pick_termination [list [candidate 1 3.6 -10.5] [candidate 2 3.2 -10.5]]] index}
} -result {2 1}

test termination-kept-within {a candidate within the bounds records no refusal} -body {
    kept {dict get [hoads::size::pick_termination [list [candidate 1 3.6 -10.5] [candidate 2 3.8]]] index}
} -result {2 0}

# damping across Lb1: the capacitors of the resonances, and the quietest that keeps mu at 1
# by hand: 1 / ((2 pi 1.6 x 12.72 GHz)^2 x 0.6258 nH) = 97.72 fF, and 206.74 fF at 1.1
test damping-candidates {each capacitor resonates with the half spiral at its multiple of the cutoff, smallest first} -body {
    set henry 0.6258e-9
    set forward [hoads::size::damping_candidates {1.6 1.1} 12.72e9 $henry]
    set backward [hoads::size::damping_candidates {1.1 1.6} 12.72e9 $henry]
    set pi [expr {acos(-1)}]
    list [expr {$forward eq $backward}] [lmap pair $forward {format "%g %.1f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e15}]}] \
        [lmap pair $forward {format %.4f [expr {1.0 / (2.0 * $pi * sqrt($henry * [lindex $pair 1])) / 12.72e9}]}]
} -result {1 {{1.6 97.7} {1.1 206.7}} {1.6000 1.1000}}

test damping-candidates-least {a capacitor below the smallest cap_cmim is left out} -body {
    llength [hoads::size::damping_candidates {1.1 40} 12.72e9 0.6258e-9]
} -result 1

proc damped {index mu nf} {
    dict create index $index ratio 1.$index capacitance 1e-13 mu $mu mu_hz 11.5e9 nf $nf s21 12.0
}

test damping-quietest {the quietest candidate with mu at 1 is taken, in either order} -body {
    list [dict get [hoads::size::pick_damping [list [damped 1 1.001 3.9] [damped 2 1.2 4.1]] 60e-12] index] \
        [dict get [hoads::size::pick_damping [list [damped 2 1.2 4.1] [damped 1 1.001 3.9]] 60e-12] index]
} -result {1 1}

test damping-just-below {a quieter candidate whose least mu is just below 1 is passed over, one at 1 is taken} -body {
    list [dict get [hoads::size::pick_damping [list [damped 1 0.9999 3.9] [damped 2 1.2 4.1]] 60e-12] index] \
        [dict get [hoads::size::pick_damping [list [damped 1 1.0 3.9] [damped 2 1.2 4.1]] 60e-12] index]
} -result {2 1}

test damping-none {no candidate with mu at 1 is a refusal} -body {
    failure {hoads::size::pick_damping [list [damped 1 0.9 3.9] [damped 2 0.95 4.1]] 60e-12}
} -match glob -result {{HOADS SIZE REFUSED} *keeps mu at 1 with 60 pH*}

test damping-nearest {a kept refusal takes the largest mu, in either order} -body {
    list [kept {dict get [hoads::size::pick_damping [list [damped 1 0.9 3.9] [damped 2 0.95 4.1]] 60e-12] index}] \
        [kept {dict get [hoads::size::pick_damping [list [damped 2 0.95 4.1] [damped 1 0.9 3.9]] 60e-12] index}]
} -result {{2 1} {2 1}}

test damping-empty {a search without candidates is an error} -body {
    failure {hoads::size::pick_damping {} 60e-12}
} -match glob -result {{HOADS SIZE} *no candidate*}

# the command: bad input is refused with file and line, and an earlier report stays
proc refused {args} {
    global root rundir
    set report [file join $rundir earlier.md]
    set channel [open $report w]
    puts -nonewline $channel "an earlier report\n"
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $root hoads] size {*}$args --report $report} output]
    list $status [string trim [lindex [split $output \n] 0]] [contents $report]
}

proc spec_case {name} {
    global cases
    file join $cases spec $name.spec
}

test command-missing-key {a missing key} -body {
    refused [spec_case missing_key]
} -match glob -result {1 {*missing_key.spec:* no key*} {an earlier report
}}

test command-garbled {a garbled number} -body {
    refused [spec_case garbled_unit]
} -match glob -result {1 {*garbled_unit.spec:*is not a plain decimal number*} {an earlier report
}}

test command-band {a lower band edge above the upper one} -body {
    refused [spec_case band_above]
} -match glob -result {1 {*band_above.spec:*} {an earlier report
}}

test command-sections {three sections, which the generators do not build} -body {
    refused [spec_case sections_three]
} -match glob -result {1 {*sections_three.spec:*next release*} {an earlier report
}}

test command-corner {an unknown corner} -body {
    refused --corners typical,nosuch
} -match glob -result {1 {*--corners*nosuch*} {an earlier report
}}

test command-kit {a kit path that does not exist} -body {
    refused --kit nokit
} -match glob -result {1 {*nokit does not exist*} {an earlier report
}}

# a band to 40 GHz leaves sections smaller than any cell that keeps the noise, so the sizing refuses
# it at the cell step, and a kept design then stops at the padding
test command-refused {a refused sizing writes nothing and says why} -body {
    refused [file join $cases size band_40.spec]
} -match glob -result {1 {hoads: the sizing is not accepted, and nothing is written: no cell of up to 3 devices*} {an earlier report
}}

test command-refused-kept {a kept design that cannot be drawn writes nothing and names the refused step} -body {
    refused [file join $cases size band_40.spec] --keep-refused
} -match glob -result {1 {hoads: size: the cell, spirals and wiring exceed the section capacitance*after the refused steps: no cell of up to 3 devices*} {an earlier report
}}

# the sizing of the default spec, run once for the cases below
set sizing_report [file join $rundir sizing.md]
set sizing [hoads::size::size $root [file join $root specs uwb.spec] $kit {} $sizing_report "hoads size specs/uwb.spec"]

test sizing-report {the sizing of the default spec writes the committed doc/sizing.md} -body {
    expr {[contents $sizing_report] eq [contents [file join $root doc sizing.md]]}
} -result 1

test sizing-accepted {twenty acceptance runs meet the step 8 targets} -body {
    list [llength [dict get $sizing acceptance]] [dict get $sizing accepted] [dict get $sizing refusals]
} -result {20 1 {}}

# the own row line_delay carries the bounds of the sized delay as written numbers
test sizing-line-delay-row {the line_delay row holds 0.85 and 1.15 of the sized delay, to the written tenth of a ps} -body {
    lassign [hoads::rows::specs [list [file join $root signoff distributed_lna.limits.toml] \
        [file join $root signoff distributed_lna.toml]]] rows
    set row [lindex [lmap row $rows {if {[dict get $row name] ne "line_delay"} continue; set row}] 0]
    set delay [dict get $sizing line_delay]
    list [format %.1f [dict get $row min]] [format %.1f [dict get $row max]] \
        [format %.1f [expr {$delay * (1.0 - $hoads::size::delay_tolerance)}]] \
        [format %.1f [expr {$delay * (1.0 + $hoads::size::delay_tolerance)}]] \
        [expr {[dict get $sizing line_delay_hand] > 50 && [dict get $sizing line_delay_hand] < $delay}]
} -result {55.1 74.5 55.1 74.5 1}

# design review DR2: the current comes from the power row at 2.2 V and 125 C with the bias
test sizing-power-row {the cells and the bias stay within the power target at the row's worst point} -body {
    set power {}
    foreach run [dict get $sizing acceptance] {
        if {[dict get $run name] eq "fast_125_2.2"} {
            set power [expr {[dict get $run figures pdc_mw] * 1e-3}]
        }
    }
    set target [dict get $sizing pdc_target]
    list [expr {$power <= $target * (1.0 + $hoads::size::trim_tolerance)}] \
        [expr {$target < [dict get $sizing rows pdc max] * 1e-3}] \
        [expr {[dict get $sizing sizes pad_base] > 0}] [expr {[dict get $sizing sizes pad_collector] > 0}]
} -result {1 1 1 1}

# design review DR3: the termination is chosen by its noise at the slow corner, 125 C and 1.8 V
test sizing-hot-search {the gate termination search takes its noise at the hottest, lowest point} -body {
    lassign [lindex [dict get $sizing search_points] 0] name corner temperature supply
    list $name [dict get $corner name] $temperature $supply
} -result {noise slow 125 1.8}

# design review DR5: about 2 dB from a cell with half its emitters
test sizing-halved-drop {half the emitters of one cell drop S21 by 1.5 to 2.5 dB} -body {
    set drop [dict get $sizing drop]
    expr {$drop > 1.5 && $drop < 2.5}
} -result 1

test hand-inside-high {a core current 4.9 % above delta VBE over Rp is accepted} -body {
    hoads::size::hand_check 27 52.45e-6 50e-6
} -result {}

test hand-past-high {a core current 5.1 % above delta VBE over Rp stops the sizing} -body {
    hoads::size::hand_check 27 52.55e-6 50e-6
} -returnCodes error -result {size: the core current at 27 C is 52.55 uA, and delta VBE over Rp gives 50.00 uA}

test hand-inside-low {a core current 4.9 % below delta VBE over Rp is accepted} -body {
    hoads::size::hand_check 125 47.55e-6 50e-6
} -result {}

test hand-past-low {a core current 5.1 % below delta VBE over Rp stops the sizing} -body {
    hoads::size::hand_check 125 47.45e-6 50e-6
} -returnCodes error -result {size: the core current at 125 C is 47.45 uA, and delta VBE over Rp gives 50.00 uA}

test hand-garbled {a core current that is no number stops the sizing} -body {
    hoads::size::hand_check 27 nan 50e-6
} -returnCodes error -result {size: the core current at 27 C is no number: nan}

cleanupTests
