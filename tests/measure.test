package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests measure]
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads measure.tcl]
set cases [file join $root tests cases measure]

proc case {name} {
    global cases
    file join $cases $name
}

# a curve on the sizing runs' grid, 50 MHz steps from 1 to 12 GHz
proc curve {body} {
    set rows {}
    for {set index 0} {$index < 221} {incr index} {
        set f [expr {1e9 + 50e6 * $index}]
        lappend rows [list $f [apply [list f $body] $f]]
    }
    return $rows
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# band averages and ripple

test average-flat {a flat curve averages to its value} -body {
    format %.6f [hoads::measure::average [curve {expr {12.5}}] 1 3.1e9 8e9]
} -result 12.500000

# hand figure: a line from 10 dB at 3.1 GHz to 14.9 dB at 8 GHz averages 12.45 dB
# and deviates 2.45 dB at both edges
test average-slope {a straight line averages to its middle} -body {
    set rows [curve {expr {10.0 + ($f - 3.1e9) * 1e-9}}]
    list [format %.4f [hoads::measure::average $rows 1 3.1e9 8e9]] \
        [format %.4f [hoads::measure::ripple $rows 1 3.1e9 8e9]]
} -result {12.4500 2.4500}

# A dip of d at one of the 99 points lies d 98/99 below the mean.
test ripple-just-past {a dip of 1.52 dB at one point reads 1.5046 dB, just past 1.5 dB} -body {
    set rows [curve {expr {abs($f - 5e9) < 1e6 ? 10.0 - 1.52 : 10.0}}]
    format %.4f [hoads::measure::ripple $rows 1 3.1e9 8e9]
} -result 1.5046

test ripple-just-inside {a dip of 1.51 dB at one point reads 1.4947 dB, just inside 1.5 dB} -body {
    set rows [curve {expr {abs($f - 5e9) < 1e6 ? 10.0 - 1.51 : 10.0}}]
    format %.4f [hoads::measure::ripple $rows 1 3.1e9 8e9]
} -result 1.4947

test ripple-peak-either-sign {a peak and a dip of the same size read alike} -body {
    set peak [hoads::measure::ripple [curve {expr {abs($f - 4e9) < 1e6 ? 11.0 : 10.0}}] 1 3.1e9 8e9]
    set dip [hoads::measure::ripple [curve {expr {abs($f - 4e9) < 1e6 ? 9.0 : 10.0}}] 1 3.1e9 8e9]
    format %.9f [expr {$peak - $dip}]
} -result 0.000000000

test maximum-first {the largest value is found at the band's first point} -body {
    hoads::measure::maximum [curve {expr {abs($f - 3.5e9) < 1e6 ? -7.9 : -12.0}}] 1 3.5e9 8e9
} -result -7.9

test maximum-last {the largest value is found at the band's last point} -body {
    hoads::measure::maximum [curve {expr {abs($f - 8e9) < 1e6 ? -7.9 : -12.0}}] 1 3.5e9 8e9
} -result -7.9

test maximum-outside {a peak outside the band is not counted} -body {
    hoads::measure::maximum [curve {expr {abs($f - 3.4e9) < 1e6 ? -2.0 : -12.0}}] 1 3.5e9 8e9
} -result -12.0

# noise figure from the input-referred noise
# hand figure: inoise^2 = 4 k 290 K 50 ohm doubles the noise, 3.0103 dB
test noise-figure-hand {input noise equal to the source's gives 3.01 dB} -body {
    set inoise [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    format %.4f [hoads::measure::noise_figure $inoise]
} -result 3.0103

test noise-figure-double {twice the source's noise power reads past 4.5 dB at 4.77 dB} -body {
    set inoise [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]
    format %.4f [hoads::measure::noise_figure $inoise]
} -result 4.7712

test nf-average {the noise figure is averaged in dB over the band} -body {
    set low [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    set high [expr {sqrt(3 * 4 * 1.380649e-23 * 290 * 50)}]
    set rows {}
    for {set index 0} {$index < 99} {incr index} {
        lappend rows [list [expr {3.1e9 + 50e6 * $index}] [expr {$index % 2 ? $high : $low}]]
    }
    # 49 points at 6.0206 dB and 50 at 3.0103 dB
    format %.4f [hoads::measure::nf_average $rows 3.1e9 8e9]
} -result [format %.4f [expr {(49 * 10 * log10(4.0) + 50 * 10 * log10(2.0)) / 99.0}]]

# grids

test band-few-points {a band with fewer than 50 points is an error} -body {
    set rows {}
    for {set index 0} {$index < 49} {incr index} {
        lappend rows [list [expr {3.1e9 + 4.9e9 * $index / 48.0}] 1.0]
    }
    failure {hoads::measure::average $rows 1 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} *49 points*fewer than 50*}

test band-uneven {a grid with one point moved is an error} -body {
    set rows [curve {expr {1.0}}]
    lset rows 100 0 [expr {[lindex $rows 100 0] + 10e6}]
    failure {hoads::measure::average $rows 1 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} *not uniform*}

test band-short {a grid that stops before the band edge is an error} -body {
    set rows [lrange [curve {expr {1.0}}] 0 120]
    failure {hoads::measure::average $rows 1 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} *does not reach*}

# simulator output

test table-missing {a missing ngspice output is an error} -body {
    failure {hoads::measure::table [case no_such.txt] 5}
} -match glob -result {{HOADS MEASURE} *missing*}

test table-empty {an empty ngspice output is an error} -body {
    failure {hoads::measure::table [case empty_sp.txt] 5}
} -match glob -result {{HOADS MEASURE} *no data*}

test table-garbled {a garbled value is an error} -body {
    failure {hoads::measure::table [case garbled_sp.txt] 5}
} -match glob -result {{HOADS MEASURE} *:2: "abc" is not a number*}

test table-nan {a nan is an error} -body {
    failure {hoads::measure::table [case nan_sp.txt] 5}
} -match glob -result {{HOADS MEASURE} *"nan" is not a number*}

test table-short {a short row is an error} -body {
    failure {hoads::measure::table [case short_sp.txt] 5}
} -match glob -result {{HOADS MEASURE} *expected 5 columns*}

test values-missing-name {an operating point without one of its values is an error} -body {
    failure {hoads::measure::values [case missing_op.txt] {pdc vce1 vce2}}
} -match glob -result {{HOADS MEASURE} *no value for vce2*}

test values-nan {a nan operating point value is an error} -body {
    failure {hoads::measure::values [case nan_op.txt] {pdc}}
} -match glob -result {{HOADS MEASURE} *pdc = nan is not a number*}

test values-garbled {a value with a unit is an error} -body {
    failure {hoads::measure::values [case garbled_op.txt] {pdc vce2}}
} -match glob -result {{HOADS MEASURE} *vce2 = 0.7V is not a number*}

test values-missing-file {a missing operating point file is an error} -body {
    failure {hoads::measure::values [case no_such_op.txt] {pdc}}
} -match glob -result {{HOADS MEASURE} *missing*}

# worst run and margins

proc run {name value} {
    dict create name $name figures [dict create nf_avg_db $value]
}

test worst-max-first {the largest value is picked when it comes first} -body {
    hoads::measure::worst [list [run a 4.3] [run b 4.1]] nf_avg_db max
} -result {a 4.3}

test worst-max-last {the largest value is picked when it comes last} -body {
    hoads::measure::worst [list [run a 4.1] [run b 4.3]] nf_avg_db max
} -result {b 4.3}

test worst-min-first {the least value is picked when it comes first} -body {
    hoads::measure::worst [list [run a 9.1] [run b 9.3]] nf_avg_db min
} -result {a 9.1}

test worst-min-last {the least value is picked when it comes last} -body {
    hoads::measure::worst [list [run a 9.3] [run b 9.1]] nf_avg_db min
} -result {b 9.1}

test worst-none {no run is an error} -body {
    failure {hoads::measure::worst {} nf_avg_db max}
} -match glob -result {{HOADS MEASURE} *no run*}

test margin-senses {a margin is positive inside and negative past the bound, both senses} -body {
    list [format %.2f [hoads::measure::margin 4.3 4.5 max]] [format %.2f [hoads::measure::margin 4.51 4.5 max]] \
        [format %.2f [hoads::measure::margin 9.2 9.0 min]] [format %.2f [hoads::measure::margin 8.99 9.0 min]]
} -result {0.20 -0.01 0.20 -0.01}

test margin-garbled-sense {an unknown sense is an error} -body {
    failure {hoads::measure::margin 1 2 maximum}
} -match glob -result {{HOADS MEASURE} *neither max nor min*}

# operating points printed whole, and the collector-emitter voltages of a netlist's HBTs

test operating-point {print all is read with dotted names and branch currents} -body {
    set op [hoads::measure::operating_point [case print_all.txt]]
    list [dict get $op xdut.xcell1_1.mid] [dict get $op vcc#branch] \
        [hoads::measure::net_voltage $op vss] [hoads::measure::net_voltage $op d1] [hoads::measure::net_voltage $op vcc]
} -result {0.7 -1.0e-02 0.0 1.6 2.0}

test operating-point-garbled {a garbled value in print all is an error} -body {
    failure {hoads::measure::operating_point [case print_all_garbled.txt]}
} -match glob -result {{HOADS MEASURE} *:2: line not understood*}

test operating-point-net {a net that the operating point lacks is an error} -body {
    failure {hoads::measure::net_voltage [hoads::measure::operating_point [case print_all.txt]] d2}
} -match glob -result {{HOADS MEASURE} *no net d2*}

# common-emitter device 0.7 V, common-base device 0.9 V, bias device 1.4 V
set hbts {
    {xcell1_1.xq1 npn13G2 {xcell1_1.mid b1 vss vss}}
    {xcell1_1.xq2 npn13G2 {d1 casc xcell1_1.mid vss}}
    {xbias.xq2 npn13G2 {xbias.gate core vss vss}}
}

test vce-extremes-last {the largest VCE is found on the last device and the least on the first} -body {
    hoads::measure::vce_extremes [hoads::measure::operating_point [case print_all.txt]] $hbts
} -result {1.4 xbias.xq2 0.7 xcell1_1.xq1}

test vce-extremes-first {the same extremes when the devices come in the other order} -body {
    hoads::measure::vce_extremes [hoads::measure::operating_point [case print_all.txt]] [lreverse $hbts]
} -result {1.4 xbias.xq2 0.7 xcell1_1.xq1}

test vce-extremes-pattern {a pattern keeps only the gain cells' devices} -body {
    format "%.1f %s %.1f %s" {*}[hoads::measure::vce_extremes [hoads::measure::operating_point [case print_all.txt]] $hbts xcell*]
} -result {0.9 xcell1_1.xq2 0.7 xcell1_1.xq1}

test vce-extremes-none {no HBT among the devices is an error} -body {
    failure {hoads::measure::vce_extremes [hoads::measure::operating_point [case print_all.txt]] $hbts nothing*}
} -match glob -result {{HOADS MEASURE} *no npn13G2*}

cleanupTests
