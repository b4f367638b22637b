package require Tcl 8.6
package provide hoads::measure 0.1

# figures of the sizing runs, read from ngspice wrdata files

namespace eval hoads::measure {
    variable boltzmann 1.380649e-23
    variable least_points 50

    # Both ports this reflective, and passive, count as lossless reflectors, where mu is 1 by
    # construction and holds nothing (below the DC blocks' corner, for example). A port above 1
    # is active and always counts.
    variable reflector 0.99

    # Both columns of S with a power sum from this bound to 1, both ends included, make a passive
    # lossless point (the block as a through far above its band), where mu is 1 by construction
    # as well. A sum above 1 is active and always counts.
    variable lossless 0.98
}

proc hoads::measure::fail {message} {
    return -level 2 -code error -errorcode {HOADS MEASURE} "measure: $message"
}

proc hoads::measure::text {path} {
    if {![file exists $path]} {
        fail "ngspice output $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Rows must hold exactly the expected number of plain numbers, so an empty,
# short, nan or garbled file is an error and never a zero.
proc hoads::measure::table {path columns} {
    set text [text $path]
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            fail "$path:$number: expected $columns columns in \"$line\""
        }
        foreach value $words {
            if {![regexp $pattern $value]} {
                fail "$path:$number: \"$value\" is not a number"
            }
        }
        lappend rows $words
    }
    if {$rows eq {}} {
        fail "ngspice output $path holds no data"
    }
    return $rows
}

# "name = value" lines that a deck echoes
proc hoads::measure::values {path names} {
    set text [text $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$path: $name = $value is not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path holds no value for $name"
        }
    }
    return $found
}

# one column over a band, on a uniform grid of at least least_points points
proc hoads::measure::band {rows column low high} {
    variable least_points
    set values {}
    set frequencies {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            lappend frequencies $frequency
            lappend values [lindex $row $column]
        }
    }
    if {[llength $values] < $least_points} {
        fail "[llength $values] points from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz,\
            fewer than $least_points"
    }
    set step [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / ([llength $frequencies] - 1)}]
    foreach previous [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
        if {abs($next - $previous - $step) > 1e-6 * $step} {
            fail "the grid from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz is not uniform"
        }
    }
    if {abs([lindex $frequencies 0] - $low) > $step || abs([lindex $frequencies end] - $high) > $step} {
        fail "the grid does not reach both edges of [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    return $values
}

proc hoads::measure::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc hoads::measure::average {rows column low high} {
    mean [band $rows $column $low $high]
}

# largest deviation from the band mean
proc hoads::measure::ripple {rows column low high} {
    set values [band $rows $column $low $high]
    set middle [mean $values]
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value - $middle))}]
    }
    return $largest
}

proc hoads::measure::maximum {rows column low high} {
    tcl::mathfunc::max {*}[band $rows $column $low $high]
}

# noise figure in dB of a 50 ohm source at 290 K from the input-referred noise
proc hoads::measure::noise_figure {inoise {source 50.0}} {
    variable boltzmann
    expr {10.0 * log10(1.0 + $inoise * $inoise / (4.0 * $boltzmann * 290.0 * $source))}
}

proc hoads::measure::nf_average {rows low high} {
    mean [lmap inoise [band $rows 1 $low $high] {noise_figure $inoise}]
}

# the run with the worst value of a figure: sense max means that larger is worse
proc hoads::measure::worst {runs figure sense} {
    set found {}
    foreach run $runs {
        set value [dict get $run figures $figure]
        if {$found eq {}
                || ($sense eq "max" && $value > [lindex $found 1])
                || ($sense eq "min" && $value < [lindex $found 1])} {
            set found [list [dict get $run name] $value]
        }
    }
    if {$found eq {}} {
        fail "no run measured $figure"
    }
    return $found
}

# room to a bound, positive when met
proc hoads::measure::margin {value bound sense} {
    switch -- $sense {
        max {expr {$bound - $value}}
        min {expr {$value - $bound}}
        default {fail "sense $sense is neither max nor min"}
    }
}

# every "name = value" line of ngspice's print all; names may hold dots and #
proc hoads::measure::operating_point {path} {
    set text [text $path]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path:$number: line not understood: $line"
        }
        dict set found [string tolower $name] $value
    }
    if {![dict size $found]} {
        fail "ngspice output $path holds no data"
    }
    return $found
}

# a net of the block, instance xdut, in an operating point
proc hoads::measure::net_voltage {op net} {
    if {$net eq "vss" || $net eq "0"} {
        return 0.0
    }
    foreach name [list xdut.$net $net] {
        if {[dict exists $op $name]} {
            return [dict get $op $name]
        }
    }
    fail "the operating point has no net $net"
}

# largest and least collector-emitter voltage over the npn13G2 devices whose path matches a
# pattern, each with its device: {largest device least device}
proc hoads::measure::vce_extremes {op devices {pattern *}} {
    set largest {}
    set least {}
    foreach device $devices {
        lassign $device path model nets
        if {$model ne "npn13G2" || ![string match $pattern $path]} {
            continue
        }
        lassign $nets collector base emitter
        set vce [expr {[net_voltage $op $collector] - [net_voltage $op $emitter]}]
        if {$largest eq {} || $vce > [lindex $largest 0]} {
            set largest [list $vce $path]
        }
        if {$least eq {} || $vce < [lindex $least 0]} {
            set least [list $vce $path]
        }
    }
    if {$largest eq {}} {
        fail "no npn13G2 among the devices"
    }
    concat $largest $least
}

# the highest grid frequency up to which a column stays within a tolerance of its band mean,
# going up from the band's lower edge; a column outside it there is flat to that edge only
proc hoads::measure::flat_to {rows column low high tolerance} {
    set middle [average $rows $column $low $high]
    set last $low
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency < $low * (1 - 1e-9)} {
            continue
        }
        if {abs([lindex $row $column] - $middle) > $tolerance} {
            break
        }
        set last $frequency
    }
    return $last
}

# the first frequency above the band where a column falls a drop below its band mean,
# interpolated between grid points
proc hoads::measure::upper_edge {rows column low high drop} {
    set level [expr {[average $rows $column $low $high] - $drop}]
    set previous {}
    foreach row $rows {
        lassign [list [lindex $row 0] [lindex $row $column]] frequency value
        if {$frequency <= $high * (1 + 1e-9)} {
            continue
        }
        if {$previous ne {} && $value < $level} {
            lassign $previous f0 v0
            if {$v0 < $level} {
                return $f0
            }
            return [expr {$f0 + ($frequency - $f0) * ($v0 - $level) / ($v0 - $value)}]
        }
        set previous [list $frequency $value]
    }
    fail "the column does not fall $drop dB below its band mean above [expr {$high / 1e9}] GHz"
}

# mean group delay over a band from the phase of a complex column pair, in s
# A step of more than pi/2 between neighbouring points is refused, because the grid is then too
# coarse to tell which way the phase turned.
proc hoads::measure::group_delay {rows re_column im_column low high} {
    set frequencies [band $rows 0 $low $high]
    set reals [band $rows $re_column $low $high]
    set imaginaries [band $rows $im_column $low $high]
    set pi [expr {acos(-1)}]
    set turned 0.0
    set previous {}
    foreach frequency $frequencies re $reals im $imaginaries {
        if {![string is double -strict $re] || ![string is double -strict $im]} {
            fail "the row at [format %.6g $frequency] Hz has no number in column $re_column or $im_column"
        }
        if {$re == 0 && $im == 0} {
            fail "the column pair is zero at [format %.6g $frequency] Hz and has no phase"
        }
        set phase [expr {atan2($im, $re)}]
        if {$previous ne {}} {
            set step [expr {$phase - $previous}]
            set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
            if {abs($step) > $pi / 2} {
                fail "the phase steps by [format %.1f [expr {$step * 180 / $pi}]] degrees at\
                    [format %.6g $frequency] Hz, more than 90 degrees, so it can't be unwrapped"
            }
            set turned [expr {$turned + $step}]
        }
        set previous $phase
    }
    expr {-$turned / (2 * $pi * ([lindex $frequencies end] - [lindex $frequencies 0]))}
}

# one row of f and complex S11 S21 S12 S22
proc hoads::measure::sparameter_row {row} {
    if {[llength $row] != 9} {
        fail "an S-parameter row holds [llength $row] values, not 9: $row"
    }
    foreach value $row {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "\"$value\" in an S-parameter row is not a number: $row"
        }
    }
    return $row
}

# the lesser Edwards-Sinsky factor of the two ports at one row
proc hoads::measure::mu {row} {
    lassign [sparameter_row $row] frequency r11 i11 r21 i21 r12 i12 r22 i22

    # determinant S11 S22 - S12 S21
    set dr [expr {$r11 * $r22 - $i11 * $i22 - ($r12 * $r21 - $i12 * $i21)}]
    set di [expr {$r11 * $i22 + $i11 * $r22 - ($r12 * $i21 + $i12 * $r21)}]
    set loop [expr {hypot($r12 * $r21 - $i12 * $i21, $r12 * $i21 + $i12 * $r21)}]

    # S22 - D conj(S11) and S11 - D conj(S22)
    set a [expr {hypot($r22 - ($dr * $r11 + $di * $i11), $i22 - ($di * $r11 - $dr * $i11))}]
    set b [expr {hypot($r11 - ($dr * $r22 + $di * $i22), $i11 - ($di * $r22 - $dr * $i22))}]
    set first [expr {(1.0 - $r11 * $r11 - $i11 * $i11) / ($a + $loop)}]
    set second [expr {(1.0 - $r22 * $r22 - $i22 * $i22) / ($b + $loop)}]
    expr {min($first, $second)}
}

# whether mu is 1 by construction at a row: both ports lossless reflectors, or both columns of
# S passive and lossless
proc hoads::measure::mu_trivial {row} {
    variable reflector
    variable lossless
    lassign [sparameter_row $row] frequency r11 i11 r21 i21 r12 i12 r22 i22
    set input [expr {hypot($r11, $i11)}]
    set output [expr {hypot($r22, $i22)}]
    if {$input >= $reflector && $input <= 1.0 && $output >= $reflector && $output <= 1.0} {
        return 1
    }
    set forward [expr {$r11 * $r11 + $i11 * $i11 + $r21 * $r21 + $i21 * $i21}]
    set backward [expr {$r12 * $r12 + $i12 * $i12 + $r22 * $r22 + $i22 * $i22}]
    expr {$forward >= $lossless && $forward <= 1.0 && $backward >= $lossless && $backward <= 1.0}
}

# least mu over the rows that a command counts, with its frequency, or nothing
proc hoads::measure::least_mu {rows counted} {
    set least {}
    foreach row $rows {
        if {![{*}$counted $row]} {
            continue
        }
        set value [mu $row]
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value [lindex $row 0]]
        }
    }
    return $least
}

# least mu over a table, with its frequency, leaving out the points where it is 1 by construction
proc hoads::measure::mu_min {rows} {
    set least [least_mu $rows {apply {{row} {expr {![hoads::measure::mu_trivial $row]}}}}]
    if {$least eq {}} {
        fail "no frequency to judge stability at where the block is neither a lossless reflector nor a lossless through"
    }
    return $least
}

# least mu from low up to high, with its frequency, counting every point
proc hoads::measure::mu_band {rows low high} {
    set least [least_mu $rows [list apply {{low high row} {
        set frequency [lindex [hoads::measure::sparameter_row $row] 0]
        expr {$frequency >= $low * (1 - 1e-9) && $frequency < $high}
    }} $low $high]]
    if {$least eq {}} {
        fail "no frequency from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz to judge stability at"
    }
    return $least
}

# how far a disturbance has decayed: its largest deviation from the final value after the start,
# over the largest deviation from a given time on, in dB
# An output that still moves before the start by more than settled_share of that peak did not
# start from its operating point, and its decay would measure the start-up as well.
namespace eval hoads::measure {
    variable settled_share 0.01
}

proc hoads::measure::ring_decay {rows start later} {
    variable settled_share
    set final [lindex $rows end 1]
    set peak 0.0
    set late 0.0
    set before {}
    foreach row $rows {
        lassign $row time value
        if {$time < $start} {
            if {$before eq {}} {
                set before [list $value $value]
            }
            lassign $before low high
            set before [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
            continue
        }
        set deviation [expr {abs($value - $final)}]
        set peak [expr {max($peak, $deviation)}]
        if {$time >= $later} {
            set late [expr {max($late, $deviation)}]
        }
    }
    if {[lindex $rows end 0] < $later} {
        fail "the transient ends at [lindex $rows end 0] s, before [format %g $later] s"
    }
    if {$peak <= 0} {
        fail "the output does not move after [format %g $start] s"
    }
    if {$before ne {}} {
        set moved [expr {[lindex $before 1] - [lindex $before 0]}]
        if {$moved > $settled_share * $peak} {
            fail "the output moves by [format %.3g $moved] before [format %g $start] s against a peak of\
                [format %.3g $peak], so it does not start from its operating point"
        }
    }
    if {$late <= 0} {
        return 300.0
    }
    expr {20.0 * log10($peak / $late)}
}

# amplitude of one frequency over a window of a uniformly sampled waveform, by its Fourier sum
proc hoads::measure::amplitude {rows frequency from to} {
    set re 0.0
    set im 0.0
    set count 0
    set pi [expr {acos(-1)}]
    foreach row $rows {
        lassign $row time value
        if {$time < $from || $time >= $to} {
            continue
        }
        set re [expr {$re + $value * cos(2 * $pi * $frequency * $time)}]
        set im [expr {$im + $value * sin(2 * $pi * $frequency * $time)}]
        incr count
    }
    if {$count < 20} {
        fail "$count samples from [format %g $from] s to [format %g $to] s, fewer than 20"
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# output 1 dB compression point from {input_dbm output_dbm} pairs, rising input: the output power
# where the gain has fallen 1 dB below that of the lowest drive, interpolated
proc hoads::measure::compression {levels} {
    if {[llength $levels] < 2} {
        fail "fewer than two drive levels"
    }
    lassign [lindex $levels 0] in0 out0
    set small [expr {$out0 - $in0}]
    set previous {}
    foreach level $levels {
        lassign $level in out
        set gain [expr {$out - $in}]
        if {$previous ne {} && $gain <= $small - 1.0} {
            lassign $previous pin pout pgain
            set share [expr {($pgain - ($small - 1.0)) / ($pgain - $gain)}]
            return [expr {$pout + $share * ($out - $pout)}]
        }
        set previous [list $in $out $gain]
    }
    fail "the gain does not fall 1 dB over the drive levels"
}
