package require Tcl 8.6
package provide hoads::eq 0.1

# Design relations of K. Moez and M. I. Elmasry, "A Low-Noise CMOS Distributed
# Amplifier for Ultra-Wide-Band Applications", Sections III to V, for a
# distributed amplifier with npn cascode cells. Units are SI (Hz, ohm, H, F, S,
# K) and complex values are {re im} lists.

namespace eval hoads::eq {
    namespace export line_section line_section_as_written line_cutoff \
        line_impedance section_phase gain gain_db z_term z_term_sum nf_terms \
        da_model

    variable pi [expr {acos(-1)}]

    # source temperature of the noise factor
    variable reference 290.0

    variable cell_keys {sections gm rg rd phase hfe rb temperature}
    variable termination_keys {gate_termination drain_termination}
}

proc hoads::eq::fail {code message} {
    return -level 2 -code error -errorcode [list HOADS EQ $code] $message
}

# checked values

proc hoads::eq::number {name value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern [string trim $value]]} {
        fail NUMBER "$name \"$value\" is not a number (plain decimal, SI unit)"
    }
    set number [expr {double([string trim $value])}]
    if {abs($number) > 1e300} {
        fail NUMBER "$name \"$value\" is not a finite number"
    }
    return $number
}

proc hoads::eq::positive {name value} {
    set number [number $name $value]
    if {$number <= 0} {
        fail RANGE "$name $value must be positive"
    }
    return $number
}

proc hoads::eq::not_negative {name value} {
    set number [number $name $value]
    if {$number < 0} {
        fail RANGE "$name $value must not be negative"
    }
    return $number
}

proc hoads::eq::whole {name value} {
    set number [number $name $value]
    if {$number != floor($number) || $number < 1} {
        fail RANGE "$name $value must be a whole number of at least 1"
    }
    return [expr {int($number)}]
}

proc hoads::eq::impedance {name value} {
    if {[catch {llength $value} count] || $count != 2} {
        fail IMPEDANCE "$name \"$value\" is not an impedance {re im}"
    }
    lassign $value re im
    set re [number "$name real part" $re]
    set im [number "$name imaginary part" $im]
    if {$re < 0} {
        fail IMPEDANCE "$name \"$value\" has a negative real part"
    }
    return [list $re $im]
}

proc hoads::eq::parameters {command values keys} {
    if {[catch {dict size $values}]} {
        fail PARAMS "$command: \"$values\" is not a dict of [join $keys {, }]"
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            fail PARAMS "$command: unknown parameter \"$key\", expected [join $keys {, }]"
        }
    }
    set checked [dict create]
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail PARAMS "$command: missing parameter $key"
        }
        set value [dict get $values $key]
        switch -- $key {
            sections {set value [whole sections $value]}
            phase - rb {set value [not_negative $key $value]}
            gate_termination - drain_termination {set value [impedance $key $value]}
            default {set value [positive $key $value]}
        }
        dict set checked $key $value
    }
    return $checked
}

# complex arithmetic

proc hoads::eq::complex_sum {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    list $re $im
}

proc hoads::eq::complex_product {first second} {
    lassign $first a b
    lassign $second c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc hoads::eq::complex_quotient {first second} {
    lassign $first a b
    lassign $second c d
    set norm [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

proc hoads::eq::scaled {factor value} {
    list [expr {$factor * [lindex $value 0]}] [expr {$factor * [lindex $value 1]}]
}

# exp(-j angle), a delay of angle radians
proc hoads::eq::delay {angle} {
    list [expr {cos($angle)}] [expr {-sin($angle)}]
}

proc hoads::eq::power {value} {
    lassign $value re im
    expr {$re * $re + $im * $im}
}

proc hoads::eq::reflection {load z0} {
    complex_quotient [complex_sum $load [list [expr {-$z0}] 0.0]] \
        [complex_sum $load [list $z0 0.0]]
}

# line sections, equations 5 and 6, Section V
# Equation 5 as printed gives the radian frequency 1/sqrt(LC). The cutoff of the
# artificial line is fc = 1/(pi sqrt(LC)), which gives the paper's 1.6 nH for
# 10 GHz and 50 ohm. The printed reading is kept in line_section_as_written.

proc hoads::eq::line_section {fc z0} {
    variable pi
    set fc [positive cutoff $fc]
    set z0 [positive impedance $z0]
    dict create inductance [expr {$z0 / ($pi * $fc)}] \
        capacitance [expr {1.0 / ($pi * $fc * $z0)}]
}

# BW = 2 pi fc = 1/sqrt(LC), half the section of line_section
proc hoads::eq::line_section_as_written {fc z0} {
    variable pi
    set fc [positive cutoff $fc]
    set z0 [positive impedance $z0]
    dict create inductance [expr {$z0 / (2.0 * $pi * $fc)}] \
        capacitance [expr {1.0 / (2.0 * $pi * $fc * $z0)}]
}

proc hoads::eq::line_cutoff {inductance capacitance} {
    variable pi
    set inductance [positive inductance $inductance]
    set capacitance [positive capacitance $capacitance]
    expr {1.0 / ($pi * sqrt($inductance * $capacitance))}
}

proc hoads::eq::line_impedance {inductance capacitance} {
    set inductance [positive inductance $inductance]
    set capacitance [positive capacitance $capacitance]
    expr {sqrt($inductance / $capacitance)}
}

# phase per section of a constant-k LC ladder
proc hoads::eq::section_phase {f fc} {
    set f [not_negative frequency $f]
    set fc [positive cutoff $fc]
    if {$f >= $fc} {
        fail CUTOFF "frequency $f Hz is at or above the line cutoff $fc Hz,\
            where the ladder no longer passes a wave"
    }
    expr {2.0 * asin($f / $fc)}
}

# power gain with matched lines, equation 7, Section V

proc hoads::eq::gain {gm sections rd rg} {
    set gm [positive gm $gm]
    set sections [whole sections $sections]
    set rd [positive rd $rd]
    set rg [positive rg $rg]
    expr {$gm * $gm * $sections * $sections * $rd * $rg / 4.0}
}

proc hoads::eq::gain_db {gm sections rd rg} {
    expr {10.0 * log10([gain $gm $sections $rd $rg])}
}

# RL gate termination, equation 4, Section IV
# Rg1 in parallel with Lg1, in series with Rg2. The printed imaginary part
# reads w Rg1 Lg1/(Rg1^2 + w^2 Lg1^2), which is not in ohms. The factor Rg1 it
# drops is restored here.

proc hoads::eq::termination_values {f rg1 rg2 lg1} {
    variable pi
    set f [not_negative frequency $f]
    set rg1 [positive Rg1 $rg1]
    set rg2 [not_negative Rg2 $rg2]
    set lg1 [not_negative Lg1 $lg1]
    list [expr {2.0 * $pi * $f}] $rg1 $rg2 $lg1
}

proc hoads::eq::z_term {f rg1 rg2 lg1} {
    lassign [termination_values $f $rg1 $rg2 $lg1] w rg1 rg2 lg1
    set denominator [expr {$rg1 * $rg1 + $w * $w * $lg1 * $lg1}]
    list [expr {$w * $w * $rg1 * $lg1 * $lg1 / $denominator + $rg2}] \
        [expr {$w * $rg1 * $rg1 * $lg1 / $denominator}]
}

proc hoads::eq::z_term_sum {f rg1 rg2 lg1} {
    lassign [termination_values $f $rg1 $rg2 $lg1] w rg1 rg2 lg1
    set inductor [list 0.0 [expr {$w * $lg1}]]
    set parallel [complex_quotient [scaled $rg1 $inductor] [complex_sum [list $rg1 0.0] $inductor]]
    complex_sum $parallel [list $rg2 0.0]
}

# noise factor with matched lines, equation 3, Section III
# Lines are ideal, cells unilateral. Cell k taps both lines at node k, and a
# half section (phase/2) lies between each line end and its outer node. A
# forward wave a from the source reaches cell k delayed by (k - 1/2) sections,
# and the cell's current sees rd/2 and sends half its voltage each way. The
# forward halves all reach the load delayed by n sections, which gives
# |S21|^2 = n^2 gm^2 rg rd/4, equation 7. Every term is the noise power at the
# load over that of the source at 290 K.
#   gate termination: its wave drives cell k after n - k + 1/2 sections and
#   reaches the load after as many more, so the cells add as sum exp(-j2(n-k)b)
#   drain termination: its kT reaches the load whole
#   collector shot noise 2qIc = 2kT gm, the channel term with gamma gd0 = gm/2
#   base shot noise 2qIb = 2kT gm/hfe at base node k, in place of the gate
#   induced current. It launches i rg/2 both ways, cell m sees it after |m - k|
#   sections and the load after n - m more, which sums to f_k. |f_k| equals the
#   paper's |f(r, b)|, whose vectors carry one more section of delay.
#   base resistance 4kT rb in series with each cell's input
# Every source except the input is at the circuit temperature, so every term
# scales with T/290 for a given gm.
# The parameters are a dict of sections, gm, rg (source and base line), rd
# (load and collector line), phase per section in radians, hfe, rb and
# temperature. The result holds the five terms, total (F) and nf_db.

proc hoads::eq::nf_terms {values} {
    variable cell_keys
    variable reference
    set checked [parameters nf_terms $values $cell_keys]
    dict with checked {}
    set n $sections
    set ratio [expr {$temperature / $reference}]

    # array factor, 1 where sin(phase) vanishes
    set sine [expr {sin($phase)}]
    if {abs($sine) < 1e-12} {
        set array 1.0
    } else {
        set array [expr {sin($n * $phase) / ($n * $sine)}]
    }

    set vectors 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set f_k {0.0 0.0}
        for {set m 1} {$m <= $n} {incr m} {
            set f_k [complex_sum $f_k [delay [expr {(abs($m - $k) + $n - $m) * $phase}]]]
        }
        set vectors [expr {$vectors + [power $f_k]}]
    }

    set terms [dict create \
        gate_termination [expr {$ratio * $array * $array}] \
        drain_termination [expr {$ratio * 4.0 / ($n * $n * $gm * $gm * $rg * $rd)}] \
        collector_shot [expr {$ratio * 2.0 / ($n * $gm * $rg)}] \
        base_shot [expr {$ratio * $rg * $gm * $vectors / (2.0 * $n * $n * $hfe)}] \
        base_resistance [expr {$ratio * 4.0 * $rb / ($n * $rg)}]]
    total $terms
}

proc hoads::eq::total {terms} {
    set factor 1.0
    foreach value [dict values $terms] {
        set factor [expr {$factor + $value}]
    }
    dict set terms total $factor
    dict set terms nf_db [expr {10.0 * log10($factor)}]
    return $terms
}

# ideal-line model with mismatched terminations
# Source and load stay matched, so a wave is reflected at most once, at a
# termination. The parameters are those of nf_terms and the two termination
# impedances {re im}. A termination at T with reflection G launches
# kT(1 - |G|^2) into its line. Signal and base shot noise reflect once at the
# gate termination and drive the cells again, and the backward half of each
# collector current reflects once at the drain termination toward the load.
# The result holds s21 and s11 as {re im} and the terms of nf_terms.

proc hoads::eq::da_model {values} {
    variable cell_keys
    variable termination_keys
    variable reference
    set checked [parameters da_model $values [concat $cell_keys $termination_keys]]
    dict with checked {}
    set n $sections
    set gate [reflection $gate_termination $rg]
    set drain [reflection $drain_termination $rd]

    # load voltage per unit collector current at node k
    set load {}
    for {set k 1} {$k <= $n} {incr k} {
        set forward [delay [expr {($n - $k + 0.5) * $phase}]]
        set back [complex_product $drain [delay [expr {($n + $k - 0.5) * $phase}]]]
        lappend load [scaled [expr {0.5 * $rd}] [complex_sum $forward $back]]
    }

    # load voltage per unit wave, from the source and from the gate termination
    set signal {0.0 0.0}
    set gate_wave {0.0 0.0}
    for {set k 1} {$k <= $n} {incr k} {
        set h_k [lindex $load $k-1]
        set drive [complex_sum [delay [expr {($k - 0.5) * $phase}]] \
            [complex_product $gate [delay [expr {(2 * $n - $k + 0.5) * $phase}]]]]
        set signal [complex_sum $signal [scaled $gm [complex_product $drive $h_k]]]
        set gate_wave [complex_sum $gate_wave \
            [scaled $gm [complex_product [delay [expr {($n - $k + 0.5) * $phase}]] $h_k]]]
    }

    # base shot current at node k, per ampere
    set base_load 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set sum {0.0 0.0}
        for {set m 1} {$m <= $n} {incr m} {
            set drive [complex_sum [delay [expr {abs($m - $k) * $phase}]] \
                [complex_product $gate [delay [expr {(2 * $n - $k - $m + 1) * $phase}]]]]
            set sum [complex_sum $sum [complex_product $drive [lindex $load $m-1]]]
        }
        set base_load [expr {$base_load + [power [scaled [expr {0.5 * $gm * $rg}] $sum]]}]
    }

    set collector_load 0.0
    foreach h_k $load {
        set collector_load [expr {$collector_load + [power $h_k]}]
    }

    # powers at the load over k, source first
    set source [expr {$reference * $rg * [power $signal] / $rd}]
    set powers [dict create \
        gate_termination [expr {$temperature * (1.0 - [power $gate]) * $rg * [power $gate_wave] / $rd}] \
        drain_termination [expr {$temperature * (1.0 - [power $drain])}] \
        collector_shot [expr {2.0 * $temperature * $gm * $collector_load / $rd}] \
        base_shot [expr {2.0 * $temperature * $gm / $hfe * $base_load / $rd}] \
        base_resistance [expr {4.0 * $temperature * $rb * $gm * $gm * $collector_load / $rd}]]
    if {$source <= 0} {
        fail GAIN "da_model: the source does not reach the load at phase $phase"
    }
    set terms [dict create]
    dict for {key value} $powers {
        dict set terms $key [expr {$value / $source}]
    }

    set result [dict create \
        s21 [scaled [expr {sqrt($rg / $rd)}] $signal] \
        s11 [complex_product $gate [delay [expr {2 * $n * $phase}]]]]
    dict merge $result [total $terms]
}
