package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# run folder first, so tcltest does not report it as left behind
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests equations]
configure {*}$argv

source [file join $root lib hoads equations.tcl]
source [file join $root tests ngspice.tcl]
namespace import ::hoads::eq::*

set rundir [file join $root build tests equations]
set cases [file join $root tests cases]
set env(OMP_NUM_THREADS) 1

set pi [expr {acos(-1)}]
set boltzmann 1.380649e-23

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# error code and message of a call that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# comparison grid and cells
# The line delay per section is 1/(pi fc) for an 11 GHz cutoff, with half of
# it between each line end and its outer node.
set points 15
set band [list 3.1e9 8e9]
set cell [dict create sections 2 gm 0.15 rg 50.0 rd 50.0 hfe 500.0 rb 15.0 \
    delay [expr {1.0 / ($pi * 11e9)}]]

# terminations, as netlist lines and as an impedance at a frequency
proc fixed_termination {re im frequency} {
    list $re $im
}

proc rl_termination {rg1 rg2 lg1 frequency} {
    z_term $frequency $rg1 $rg2 $lg1
}

proc series_termination {resistance inductance frequency} {
    global pi
    list $resistance [expr {2.0 * $pi * $frequency * $inductance}]
}

set matched [dict create \
    gate "RG gate_end 0 50" gate_impedance {fixed_termination 50.0 0.0} \
    drain "RD drain_end 0 50" drain_impedance {fixed_termination 50.0 0.0}]
set rl_gate [dict replace $matched \
    gate "RG1 gate_end gate_mid 50\nLG1 gate_end gate_mid 1.9n\nRG2 gate_mid 0 20" \
    gate_impedance {rl_termination 50.0 20.0 1.9e-9}]
set rl_both [dict replace $rl_gate \
    drain "RD drain_end drain_mid 80\nLD drain_mid 0 0.4n" \
    drain_impedance {series_termination 80.0 0.4e-9}]

# netlist of the amplifier on ideal lines
# Each cell is a VCCS whose control node hangs on rb, so rb carries no current
# and its noise reaches the cell whole. The shot noise of collector and base
# comes from a resistor of gm/2 or gm/(2 hfe) ohm on its own node driving a
# 1 S VCCS, 4kTR of voltage giving 2kT gm or 2kT gm/hfe of current. Source and
# load are noiseless, the terminations are noisy at the circuit temperature.
proc amplifier {cell terminations} {
    dict with cell {}
    set half [expr {$delay / 2.0}]
    set lines [list "V1 source 0 dc 0 ac 1" "RS source in $rg noisy=0" \
        "RL out 0 $rd noisy=0" [dict get $terminations gate] [dict get $terminations drain]]

    # lines
    set base [list in]
    set collector [list drain_end]
    for {set k 1} {$k <= $sections} {incr k} {
        lappend base b$k
        lappend collector c$k
    }
    lappend base gate_end
    lappend collector out
    for {set k 0} {$k <= $sections} {incr k} {
        set length [expr {$k == 0 || $k == $sections ? $half : $delay}]
        lappend lines [format "TB%d %s 0 %s 0 Z0=%.10g TD=%.10g" $k \
            [lindex $base $k] [lindex $base $k+1] $rg $length]
        lappend lines [format "TC%d %s 0 %s 0 Z0=%.10g TD=%.10g" $k \
            [lindex $collector $k] [lindex $collector $k+1] $rd $length]
    }

    # cells
    for {set k 1} {$k <= $sections} {incr k} {
        lappend lines \
            "RB$k b$k x$k $rb" \
            [format "GC%d 0 c%d x%d 0 %.10g" $k $k $k $gm] \
            [format "RNC%d nc%d 0 %.10g" $k $k [expr {$gm / 2.0}]] \
            "GNC$k c$k 0 nc$k 0 1" \
            [format "RNB%d nb%d 0 %.10g" $k $k [expr {$gm / (2.0 * $hfe)}]] \
            "GNB$k b$k 0 nb$k 0 1"
    }
    join $lines \n
}

proc grid_analysis {} {
    global points band
    format "lin %d %g %g" $points {*}$band
}

# rows of a band output, checked against the grid
proc band_rows {path columns} {
    global points band
    set rows [read_table $path $columns]
    if {[llength $rows] != $points} {
        error "ngspice output $path: [llength $rows] rows, expected $points"
    }
    lassign $band low high
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first / $low - 1.0) > 1e-9 || abs($last / $high - 1.0) > 1e-9} {
        error "ngspice output $path: band $first to $last Hz, expected $low to $high Hz"
    }
    return $rows
}

# NF = 1 + inoise^2/(4 k 290 K rs), the input noise referred to the source
proc noise_factors {path rs} {
    global boltzmann
    set factors {}
    foreach row [band_rows $path 2] {
        lassign $row frequency inoise
        lappend factors $frequency [expr {1.0 + $inoise * $inoise / (4.0 * $boltzmann * 290.0 * $rs)}]
    }
    return $factors
}

# S21 = 2 v(out) and S11 = 2 v(in) - 1 with 1 V behind the matched source
proc two_port {path} {
    set result {}
    foreach row [band_rows $path 5] {
        lassign $row frequency out_re out_im in_re in_im
        lappend result $frequency [list [expr {2.0 * $out_re}] [expr {2.0 * $out_im}]] \
            [list [expr {2.0 * $in_re - 1.0}] [expr {2.0 * $in_im}]]
    }
    return $result
}

# ngspice runs, one per name
proc netlist_noise {name terminations temperature} {
    global cell runs
    if {![info exists runs(noise_$name)]} {
        set output [run_deck noise_$name [format {* distributed amplifier on ideal lines, input noise
.temp %s
%s
.control
set wr_singlescale
noise v(out) V1 %s
setplot noise1
wrdata @OUTPUT@ inoise_spectrum
.endc
.end} $temperature [amplifier $cell $terminations] [grid_analysis]]]
        set runs(noise_$name) [noise_factors $output [dict get $cell rg]]
    }
    return $runs(noise_$name)
}

proc netlist_two_port {name terminations} {
    global cell runs
    if {![info exists runs(ac_$name)]} {
        set output [run_deck ac_$name [format {* distributed amplifier on ideal lines, two-port
%s
.control
set wr_singlescale
ac %s
wrdata @OUTPUT@ v(out) v(in)
.endc
.end} [amplifier $cell $terminations] [grid_analysis]]]
        set runs(ac_$name) [two_port $output]
    }
    return $runs(ac_$name)
}

# model parameters at a frequency and a temperature in degrees Celsius
proc model_parameters {cell frequency celsius} {
    global pi
    set values [dict remove $cell delay]
    dict set values phase [expr {2.0 * $pi * $frequency * [dict get $cell delay]}]
    dict set values temperature [expr {$celsius + 273.15}]
    return $values
}

proc power {value} {
    lassign $value re im
    expr {$re * $re + $im * $im}
}

# largest ratio in dB between paired positive values
proc worst_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "compared lists hold [llength $first] and [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        if {!($a > 0) || !($b > 0)} {
            error "compared values $a and $b must be positive"
        }
        set worst [expr {max($worst, abs(10.0 * log10(double($a) / $b)))}]
    }
    return $worst
}

# largest distance between paired complex values
proc worst_distance {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "compared lists hold [llength $first] and [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        lassign $a re im
        lassign $b re2 im2
        set worst [expr {max($worst, hypot($re - $re2, $im - $im2))}]
    }
    return $worst
}

# noise factors of nf_terms over the netlist's frequencies, with a term scaled
proc nf_terms_over {noise celsius cell {term {}} {factor 1.0}} {
    set factors {}
    foreach {frequency value} $noise {
        set terms [nf_terms [model_parameters $cell $frequency $celsius]]
        set total [dict get $terms total]
        if {$term ne {}} {
            set total [expr {$total + ($factor - 1.0) * [dict get $terms $term]}]
        }
        lappend factors $total
    }
    return $factors
}

# da_model over the netlist's frequencies, with a term scaled and the sign of
# the reactances
proc da_model_over {noise celsius terminations {term {}} {factor 1.0} {sign 1.0}} {
    global cell
    set rows {}
    foreach {frequency value} $noise {
        set values [model_parameters $cell $frequency $celsius]
        foreach end {gate drain} {
            lassign [{*}[dict get $terminations ${end}_impedance] $frequency] re im
            dict set values ${end}_termination [list $re [expr {$sign * $im}]]
        }
        set model [da_model $values]
        set total [dict get $model total]
        if {$term ne {}} {
            set total [expr {$total + ($factor - 1.0) * [dict get $model $term]}]
        }
        lappend rows $total [dict get $model s21] [dict get $model s11]
    }
    return $rows
}

proc column {rows width index} {
    set values {}
    for {set i $index} {$i < [llength $rows]} {incr i $width} {
        lappend values [lindex $rows $i]
    }
    return $values
}

# line sections

# L = 50/(pi 10 GHz) = 1.5915 nH, the paper's 1.6 nH
test line-section-recovery {line_section 10 GHz 50 ohm recovers 1.6 nH within 1 %} -body {
    set section [line_section 10e9 50]
    set written [line_section_as_written 10e9 50]
    set factor [expr {[dict get $section inductance] / [dict get $written inductance]}]
    puts [format "line_section 10 GHz 50 ohm: %.2f nH (paper 1.6 nH), as written %.2f nH, factor %.3f" \
        [expr {[dict get $section inductance] * 1e9}] [expr {[dict get $written inductance] * 1e9}] $factor]
    list [within [dict get $section inductance] 1.6e-9 0.01] [within $factor 2.0 1e-12] \
        [within [dict get $section capacitance] [expr {2.0 * [dict get $written capacitance]}] 1e-12]
} -result {1 1 1}

test line-round-trip {line_cutoff and line_impedance return the section's cutoff and impedance} -body {
    set result {}
    foreach {fc z0} {10e9 50 11e9 50 20e9 35} {
        set section [line_section $fc $z0]
        dict with section {}
        lappend result [within [line_cutoff $inductance $capacitance] $fc 1e-12] \
            [within [line_impedance $inductance $capacitance] $z0 1e-12]
    }
    return $result
} -result {1 1 1 1 1 1}

# 2 asin(1/2) = pi/3
test section-phase-half-cutoff {a constant-k section turns pi/3 at half the cutoff} -body {
    within [section_phase 5e9 10e9] [expr {$pi / 3.0}] 1e-12
} -result 1

test section-phase-cutoff {section_phase refuses the cutoff and above} -body {
    list [lindex [failure {section_phase 10e9 10e9}] 0] [lindex [failure {section_phase 12e9 10e9}] 0]
} -result {{HOADS EQ CUTOFF} {HOADS EQ CUTOFF}}

test line-section-number {a value with a unit is refused} -body {
    lindex [failure {line_section 10GHz 50}] 0
} -result {HOADS EQ NUMBER}

# gain

# gm 0.1 S, 2 cells, 50 ohm lines: 0.01 * 4 * 2500/4 = 25, 10 log10 25 = 13.98 dB
test gain-hand {gain of the hand case} -body {
    list [within [gain 0.1 2 50 50] 25.0 1e-12] [within [gain_db 0.1 2 50 50] 13.9794 1e-5]
} -result {1 1}

test gain-ngspice {S21 of the ideal-line netlist at 10 MHz within 0.1 dB of gain_db} -body {
    set hand [dict replace $cell gm 0.1]
    set output [run_deck gain [format {* distributed amplifier on ideal lines, gain at 10 MHz
%s
.control
set wr_singlescale
ac lin 1 10meg 10meg
wrdata @OUTPUT@ v(out) v(in)
.endc
.end} [amplifier $hand $matched]]]
    lassign [lindex [read_table $output 5] 0] frequency re im
    set netlist [expr {20.0 * log10(2.0 * hypot($re, $im))}]
    set model [gain_db 0.1 2 50 50]
    puts [format "S21 at 10 MHz: netlist %.3f dB, gain_db %.3f dB" $netlist $model]
    expr {abs($netlist - $model) <= 0.1}
} -result 1

# RL gate termination

test z-term-dc {the real part is Rg2 at DC} -body {
    lassign [z_term 0 50 20 1.9e-9] re im
    list [expr {$re == 20.0}] [expr {$im == 0.0}]
} -result {1 1}

test z-term-high {the real part tends to Rg1 + Rg2 at high frequency} -body {
    within [lindex [z_term 1e15 50 20 1.9e-9] 0] 70.0 1e-6
} -result 1

test z-term-sum {the closed form equals the complex sum} -body {
    set worst 0.0
    foreach lg1 {0.5e-9 1.9e-9 4e-9} {
        foreach f {0 1e9 3.1e9 6e9 10.6e9 30e9} {
            set closed [z_term $f 50 20 $lg1]
            set sum [z_term_sum $f 50 20 $lg1]
            lassign $closed re im
            lassign $sum re2 im2
            set worst [expr {max($worst, hypot($re - $re2, $im - $im2) / hypot($re2, $im2))}]
        }
    }
    expr {$worst <= 1e-12}
} -result 1

# The printed imaginary part is w Rg1 Lg1/(Rg1^2 + w^2 Lg1^2).
test z-term-as-printed {the imaginary part as printed is short of the sum by Rg1} -body {
    set result {}
    foreach f {3.1e9 10.6e9} {
        set w [expr {2.0 * $pi * $f}]
        set printed [expr {$w * 50.0 * 1.9e-9 / (2500.0 + $w * $w * 1.9e-9 * 1.9e-9)}]
        set sum [lindex [z_term_sum $f 50 20 1.9e-9] 1]
        lappend result [within $printed $sum 0.01] [within [expr {50.0 * $printed}] $sum 1e-12]
    }
    return $result
} -result {0 1 0 1}

# The paper gives the termination's noise as that of 38 ohm near the lower
# cutoff, rising to 50 ohm near the upper. These are shown, not held.
test z-term-paper-figures {real part of the termination at 3.1 and 10.6 GHz beside the paper} -body {
    foreach {f paper} {3.1e9 38 10.6e9 50} {
        puts [format "Z_term at %.1f GHz, Lg1 1.9 nH: %.1f ohm real, %.1f ohm imaginary (paper %d ohm)" \
            [expr {$f / 1e9}] {*}[z_term $f 50 20 1.9e-9] $paper]
    }
} -result {}

# noise terms

# n 2, gm 0.15 S, 50 ohm lines, phase pi/3, hfe 500, rb 15 ohm, 290 K
#   gate termination   (sin(2pi/3)/(2 sin(pi/3)))^2 = 0.5^2 = 0.25
#   drain termination  4/(4 * 0.0225 * 2500) = 0.017778
#   collector shot     2/(2 * 0.15 * 50) = 0.133333
#   base shot          f_1 = 2 exp(-jb), |f_1|^2 = 4
#                      f_2 = exp(-j2b) + 1, |f_2|^2 = 2 + 2 cos(2pi/3) = 1
#                      50 * 0.15 * 5/(2 * 4 * 500) = 0.009375
#   base resistance    4 * 15/(2 * 50) = 0.6
#   F = 2.010486, NF = 3.0330 dB
set hand_cell [dict create sections 2 gm 0.15 rg 50 rd 50 phase [expr {$pi / 3.0}] \
    hfe 500 rb 15 temperature 290]

test nf-terms-hand {each term of the hand case} -body {
    set terms [nf_terms $hand_cell]
    set result {}
    foreach {key value} {gate_termination 0.25 drain_termination 0.0177778
            collector_shot 0.133333 base_shot 0.009375 base_resistance 0.6
            total 2.010486 nf_db 3.0330} {
        lappend result [within [dict get $terms $key] $value 1e-5]
    }
    return $result
} -result {1 1 1 1 1 1 1}

test nf-terms-limit {the gate termination term is 1 at zero phase} -body {
    dict get [nf_terms [dict replace $hand_cell phase 0]] gate_termination
} -result 1.0

test nf-terms-temperature {every term doubles from 290 K to 580 K} -body {
    set cold [nf_terms $hand_cell]
    set hot [nf_terms [dict replace $hand_cell temperature 580]]
    set result {}
    foreach key {gate_termination drain_termination collector_shot base_shot base_resistance} {
        lappend result [within [dict get $hot $key] [expr {2.0 * [dict get $cold $key]}] 1e-12]
    }
    return $result
} -result {1 1 1 1 1}

test nf-terms-parameters {a missing, unknown or misplaced parameter is refused} -body {
    list [lindex [failure {nf_terms [dict remove $hand_cell hfe]}] 0] \
        [lindex [failure {nf_terms [dict replace $hand_cell gate_termination {50 0}]}] 0] \
        [lindex [failure {nf_terms [dict replace $hand_cell sections 1.5]}] 0] \
        [lindex [failure {nf_terms [dict replace $hand_cell gm 0]}] 0]
} -result {{HOADS EQ PARAMS} {HOADS EQ PARAMS} {HOADS EQ RANGE} {HOADS EQ RANGE}}

test da-model-matched {da_model with matched terminations equals nf_terms within 1e-9} -body {
    set worst 0.0
    foreach sections {1 2 3 5} {
        foreach phase {0.0 0.3 1.0 1.4 2.5} {
            foreach temperature {290 398.15} {
                set values [dict replace $hand_cell sections $sections phase $phase temperature $temperature]
                set reference [nf_terms $values]
                set model [da_model [dict replace $values gate_termination {50 0} drain_termination {50 0}]]
                dict for {key value} $reference {
                    set other [dict get $model $key]
                    set worst [expr {max($worst, abs($other - $value) / max(abs($value), 1e-12))}]
                }
                set gain [gain [dict get $values gm] $sections 50 50]
                set worst [expr {max($worst, abs([power [dict get $model s21]] / $gain - 1.0), \
                    sqrt([power [dict get $model s11]]))}]
            }
        }
    }
    expr {$worst <= 1e-9}
} -result 1

test da-model-impedance {a termination must be a passive impedance {re im}} -body {
    set values [dict replace $hand_cell gate_termination {50 0} drain_termination {50 0}]
    list [lindex [failure {da_model [dict replace $values gate_termination 50]}] 0] \
        [lindex [failure {da_model [dict replace $values drain_termination {-5 0}]}] 0] \
        [lindex [failure {da_model [dict remove $values drain_termination]}] 0]
} -result {{HOADS EQ IMPEDANCE} {HOADS EQ IMPEDANCE} {HOADS EQ PARAMS}}

# comparisons with ngspice
# The model and the netlist describe the same ideal circuit and agree to about
# 1e-6 dB, so every comparison also holds 0.001 dB. The base shot reflection
# and the drain termination's mismatch move NF by only 0.003 to 0.005 dB,
# which the 1 dB and 0.2 dB bounds can't see.
set ideal_bound 0.001

foreach celsius {27 125} {
    test nf-ngspice-$celsius "nf_terms within 1 dB of the netlist at $celsius C" -body {
        set noise [netlist_noise matched_$celsius $matched $celsius]
        set worst [worst_difference [nf_terms_over $noise $celsius $cell] [column $noise 2 1]]
        puts [format "nf_terms against the netlist at %d C: worst %.1e dB" $celsius $worst]
        list [expr {$worst <= 1.0}] [expr {$worst <= $ideal_bound}]
    } -result {1 1}
}

# The series RL drain termination (80 ohm, 0.4 nH) is a test load that makes
# the drain end reflect.
foreach {name terminations text} [list \
        rl $rl_gate "the RL gate termination" \
        rl_both $rl_both "the RL gate and a series RL drain termination"] {
    test da-model-ngspice-$name "da_model with $text within 0.2 dB of the netlist" -body {
        set noise [netlist_noise ${name}_27 $terminations 27]
        set two_port [netlist_two_port $name $terminations]
        set model [da_model_over $noise 27 $terminations]
        set nf [worst_difference [column $model 3 0] [column $noise 2 1]]
        set s21 [worst_difference [lmap value [column $model 3 1] {power $value}] \
            [lmap value [column $two_port 3 1] {power $value}]]
        set s11 [worst_distance [column $model 3 2] [column $two_port 3 2]]
        puts [format "da_model against the netlist, %s at 27 C:\
            worst %.1e dB in NF, %.1e dB in S21, %.1e in S11" $text $nf $s21 $s11]
        list [expr {$nf <= 0.2}] [expr {$s21 <= 0.2}] \
            [expr {$nf <= $ideal_bound}] [expr {$s21 <= $ideal_bound}] [expr {$s11 <= $ideal_bound}]
    } -result {1 1 1 1 1}
}

# faults the comparisons must see
# A section sized by equation 5 as printed has half the delay for the same
# cutoff, so the model sees half the phase.
test nf-ngspice-caught {a doubled gate termination term or the printed line delay falls outside 1 dB} -body {
    set noise [netlist_noise matched_27 $matched 27]
    set netlist [column $noise 2 1]
    set doubled [worst_difference [nf_terms_over $noise 27 $cell gate_termination 2.0] $netlist]
    set written [line_section_as_written 11e9 [dict get $cell rg]]
    set delay [expr {sqrt([dict get $written inductance] * [dict get $written capacitance])}]
    set printed [worst_difference [nf_terms_over $noise 27 [dict replace $cell delay $delay]] $netlist]
    puts [format "nf_terms with the gate termination term doubled: worst %.3f dB;\
        with the delay of the printed equation 5: %.3f dB" $doubled $printed]
    list [expr {$doubled > 1.0}] [expr {$printed > 1.0}]
} -result {1 1}

test da-model-caught {a doubled collector shot term or a reversed phase falls outside 0.2 dB} -body {
    set noise [netlist_noise rl_27 $rl_gate 27]
    set two_port [netlist_two_port rl $rl_gate]
    set netlist [column $noise 2 1]
    set doubled [worst_difference [column [da_model_over $noise 27 $rl_gate collector_shot 2.0] 3 0] $netlist]

    # A model with exp(+j phase) for every delay gives the conjugate of every
    # wave, which has the magnitudes of the right model with the reactance of
    # each termination turned over. The fault is planted that way.
    set reversed [da_model_over $noise 27 $rl_gate {} 1.0 -1.0]
    set reversed_nf [worst_difference [column $reversed 3 0] $netlist]
    set reversed_s21 [worst_difference [lmap value [column $reversed 3 1] {power $value}] \
        [lmap value [column $two_port 3 1] {power $value}]]
    puts [format "da_model with collector shot doubled: worst %.3f dB in NF;\
        phase reversed: %.3f dB in NF, %.3f dB in S21" $doubled $reversed_nf $reversed_s21]
    list [expr {$doubled > 0.2}] [expr {$reversed_nf > 0.2 || $reversed_s21 > 0.2}]
} -result {1 1}

# measurements

test worst-difference-order {the worst ratio is found wherever it lies and in either direction} -body {
    set big [expr {10.0 * log10(2.0)}]
    list [within [worst_difference {1 2 1} {1 1 1.5}] $big 1e-12] \
        [within [worst_difference {1 1.5 1} {1 1 2}] $big 1e-12] \
        [within [worst_difference {1 1 1.5} {1 2 1}] $big 1e-12] \
        [within [worst_difference {1 1 2} {1 1.5 1}] $big 1e-12]
} -result {1 1 1 1}

test worst-difference-refused {unequal lengths, empty lists and non-positive values are errors} -body {
    list [catch {worst_difference {1 2} {1}}] [catch {worst_difference {} {}}] \
        [catch {worst_difference {1 0} {1 1}}] [catch {worst_difference {1 -2} {1 1}}]
} -result {1 1 1 1}

test worst-distance-order {the worst complex distance is found wherever it lies} -body {
    list [worst_distance {{0 0} {3 4} {1 0}} {{0 0} {0 0} {0 0}}] \
        [worst_distance {{1 0} {0 0}} {{0 0} {3 4}}]
} -result {5.0 5.0}

test noise-output-missing {a missing noise output is an error} -body {
    noise_factors [file join $rundir no_such_output.txt] 50
} -returnCodes error -match glob -result {*missing*}

test noise-output-empty {an empty noise output is an error} -body {
    noise_factors [file join $cases ngspice_empty.txt] 50
} -returnCodes error -match glob -result {*no data*}

test noise-output-garbled {a garbled noise output is an error} -body {
    noise_factors [file join $cases equations noise_garbled.txt] 50
} -returnCodes error -match glob -result {*is not a number*}

test noise-output-nan {a nan in the noise output is an error} -body {
    noise_factors [file join $cases equations noise_nan.txt] 50
} -returnCodes error -match glob -result {*"nan" is not a number*}

test noise-output-short {a noise output short of the grid is an error} -body {
    noise_factors [file join $cases equations noise_short.txt] 50
} -returnCodes error -match glob -result {*rows, expected 15*}

test two-port-output-garbled {a garbled two-port output is an error} -body {
    two_port [file join $cases equations two_port_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test two-port-output-columns {a two-port output with a missing column is an error} -body {
    two_port [file join $cases ngspice_short.txt]
} -returnCodes error -match glob -result {*expected 5 columns*}

cleanupTests
