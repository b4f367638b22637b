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

# flatness and the upper edge

test flat-to-edge {a curve that leaves a 1.5 dB window of its mean first at 9.45 GHz is flat to 9.4 GHz} -body {
    set rows [curve {expr {$f > 9.42e9 ? 10.0 - 1.51 : 10.0}}]
    format %.2f [expr {[hoads::measure::flat_to $rows 1 3.1e9 8e9 1.5] / 1e9}]
} -result 9.40

test flat-to-inside {a curve that stays within 1.5 dB up to the grid's end is flat to 12 GHz} -body {
    set rows [curve {expr {$f > 9.42e9 ? 10.0 - 1.49 : 10.0}}]
    format %.2f [expr {[hoads::measure::flat_to $rows 1 3.1e9 8e9 1.5] / 1e9}]
} -result 12.00

test flat-to-none {a curve outside the window at the band's lower edge is flat to that edge only} -body {
    set rows [curve {expr {$f < 3.2e9 ? 10.0 - 3.0 : 10.0}}]
    format %.2f [expr {[hoads::measure::flat_to $rows 1 3.1e9 8e9 1.5] / 1e9}]
} -result 3.10

test flat-to-rise {a rise past the window counts like a fall} -body {
    set rows [curve {expr {$f > 9.42e9 ? 10.0 + 1.51 : 10.0}}]
    format %.2f [expr {[hoads::measure::flat_to $rows 1 3.1e9 8e9 1.5] / 1e9}]
} -result 9.40

# a straight fall of 1 dB a GHz from 10 dB at 9 GHz crosses 7 dB at 12 GHz, between grid points
test upper-edge-interpolated {the 3 dB edge is interpolated between grid points} -body {
    set rows [curve {expr {$f <= 9e9 ? 10.0 : 10.0 - ($f - 9e9) / 1e9 - 0.01}}]
    format %.4f [expr {[hoads::measure::upper_edge $rows 1 3.1e9 8e9 3.0] / 1e9}]
} -result 11.9900

test upper-edge-none {a curve that never falls 3 dB is an error} -body {
    failure {hoads::measure::upper_edge [curve {expr {10.0}}] 1 3.1e9 8e9 3.0}
} -match glob -result {{HOADS MEASURE} *does not fall 3.0 dB*}

# the Edwards-Sinsky factor: a matched 6.02 dB pad, S11 = S22 = 0 and S21 = S12 = 0.5, has
# mu = 1 / |S12 S21| = 4; an amplifier with S11 = 0.9, S21 = 10, S12 = 0.1 and S22 = 0.2 has
# D = 0.18 - 1 = -0.82 and mu = (1 - 0.81) / (|0.2 + 0.82 x 0.9| + 1) = 0.19 / 1.938 = 0.0980
test mu-pad {a matched pad has mu 4} -body {
    lassign [hoads::measure::mu_min {{1e9 0 0 0.5 0 0.5 0 0 0}}] mu frequency
    format %.4f $mu
} -result 4.0000

test mu-least-first {the least mu is found at the first frequency} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min {{1e9 0.9 0 10 0 0.1 0 0.2 0} {2e9 0 0 0.5 0 0.5 0 0 0}}]
} -result {0.0980 1e9}

test mu-least-last {the least mu is found at the last frequency} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min {{1e9 0 0 0.5 0 0.5 0 0 0} {2e9 0.9 0 10 0 0.1 0 0.2 0}}]
} -result {0.0980 2e9}

test mu-empty {no frequency is an error} -body {
    failure {hoads::measure::mu_min {}}
} -match glob -result {{HOADS MEASURE} *no frequency*}

# Matched ports give mu = 1 / |S12 S21|, so S21 = 2 with S12 = 0.5005 or 0.4995 gives 0.9990
# or 1.0010. Both ports at 0.995 with S21 = S12 = 0.01 give mu = 0.009975 / 0.010125 = 0.9852,
# a point that the figure leaves out as a pair of lossless reflectors.
set matched_under {1e9 0 0 2 0 0.5005 0 0 0}
set matched_over {1e9 0 0 2 0 0.4995 0 0 0}
set reflecting {1e6 0.995 0 0.01 0 0.01 0 0.995 0}

test mu-just-under {a kept point of mu just under 1 is the figure} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting $matched_under]]
} -result {0.9990 1e9}

test mu-just-over {a kept point of mu just over 1 is the figure} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting $matched_over]]
} -result {1.0010 1e9}

test mu-reflector-left-out {the only point under 1 lies where both ports reflect, so it is left out} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting {2e9 0 0 0.5 0 0.5 0 0 0}]]
} -result {4.0000 2e9}

test mu-reflector-edge {both ports at exactly 0.99 are left out, and 0.989 at one port is kept} -body {
    set edge {1e6 0.99 0 0.01 0 0.01 0 0.99 0}
    set kept {1e6 0.989 0 0.01 0 0.01 0 0.99 0}
    list [lindex [hoads::measure::mu_min [list $edge {2e9 0 0 0.5 0 0.5 0 0 0}]] 1] \
        [lindex [hoads::measure::mu_min [list $kept {2e9 0 0 0.5 0 0.5 0 0 0}]] 1]
} -result {2e9 1e6}

# both ports at 1.01: D = 1.02, mu = (1 - 1.0201) / (1.01 x 0.02 + 0.0001) = -0.9901
test mu-active-ports-kept {ports that reflect more than they receive are active and never left out} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list {1e6 1.01 0 0.01 0 0.01 0 1.01 0} {2e9 0 0 0.5 0 0.5 0 0 0}]]
} -result {-0.9901 1e6}

test mu-two-kept-minima {of two kept minima the lesser wins in either order, past a reflecting point} -body {
    set lesser {3e9 0.9 0 10 0 0.1 0 0.2 0}
    set greater $matched_under
    list [format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting $greater $lesser]]] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting $lesser $greater]]]
} -result {{0.0980 3e9} {0.0980 3e9}}

test mu-only-reflectors {a sweep where both ports always reflect is an error} -body {
    failure {hoads::measure::mu_min [list $reflecting {2e6 0.999 0 0 0 0 0 0.999 0}]}
} -match glob -result {{HOADS MEASURE} *lossless reflector*}

# A matched through, S11 = S22 = 0 and S21 = S12 = t, has D = -t^2 and mu = 1 / t^2, and the
# power sum of either column of S is t^2. Through rows take their sum, and the expected mu is
# 1 / sum from that closed form.
proc through {frequency sum} {
    set t [expr {sqrt($sum)}]
    list $frequency 0 0 $t 0 $t 0 0 0
}

proc inverse {sum} {
    format %.4f [expr {1.0 / $sum}]
}

set pad {2e9 0 0 0.5 0 0.5 0 0 0}

test mu-through-lossless-left-out {a through with both power sums at 0.985 is left out} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list [through 1e9 0.985] $pad]]
} -result {4.0000 2e9}

test mu-through-lossy-kept {a through with both power sums at 0.97 is kept} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list [through 1e9 0.97] $pad]]
} -result "[inverse 0.97] 1e9"

test mu-through-lower-bound {a sum of 0.981 is left out and a sum of 0.979 is kept} -body {
    list [lindex [hoads::measure::mu_min [list [through 1e9 0.981] $pad]] 1] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list [through 1e9 0.979] $pad]]]
} -result [list 2e9 "[inverse 0.979] 1e9"]

test mu-through-upper-bound {a sum of 0.999 is left out and a sum of 1.001 is kept} -body {
    list [lindex [hoads::measure::mu_min [list [through 1e9 0.999] $pad]] 1] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list [through 1e9 1.001] $pad]]]
} -result [list 2e9 "[inverse 1.001] 1e9"]

test mu-through-active {an active through with both sums at 1.01 is kept, and reads below 1} -body {
    format "%.4f %s" {*}[hoads::measure::mu_min [list [through 1e9 1.01] $pad]]
} -result "[inverse 1.01] 1e9"

# S21^2 = 1.01 and S12^2 = 0.985 give mu = 1 / |S12 S21| = 1 / sqrt(1.01 x 0.985)
test mu-through-one-column-active {a sum above 1 in one column keeps the point whatever the other} -body {
    set row [list 1e9 0 0 [expr {sqrt(1.01)}] 0 [expr {sqrt(0.985)}] 0 0 0]
    format "%.4f %s" {*}[hoads::measure::mu_min [list $row $pad]]
} -result "[format %.4f [expr {1.0 / sqrt(1.01 * 0.985)}]] 1e9"

# S21^2 = 0.985 and S12^2 = 0.5, and the reverse, give mu = 1 / sqrt(0.985 x 0.5)
test mu-through-one-column-lossy {a lossy column keeps the point, whichever column it is} -body {
    set forward [list 1e9 0 0 [expr {sqrt(0.985)}] 0 [expr {sqrt(0.5)}] 0 0 0]
    set backward [list 1e9 0 0 [expr {sqrt(0.5)}] 0 [expr {sqrt(0.985)}] 0 0 0]
    list [format "%.4f %s" {*}[hoads::measure::mu_min [list $forward $pad]]] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list $backward $pad]]]
} -result [lrepeat 2 "[format %.4f [expr {1.0 / sqrt(0.985 * 0.5)}]] 1e9"]

test mu-through-two-minima {of two kept throughs the lesser mu wins in either order, past a lossless one} -body {
    set lossless [through 1e9 0.985]
    set lesser [through 3e9 0.97]
    set greater [through 4e9 0.96]
    list [format "%.4f %s" {*}[hoads::measure::mu_min [list $lossless $greater $lesser]]] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list $lossless $lesser $greater]]]
} -result [list "[inverse 0.97] 3e9" "[inverse 0.97] 3e9"]

test mu-only-throughs {a sweep of lossless points alone is an error} -body {
    failure {hoads::measure::mu_min [list [through 1e9 0.985] [through 2e9 0.99]]}
} -match glob -result {{HOADS MEASURE} *lossless through*}

# mu_band: every point from the lower bound on, none at or above the upper one
test mu-band-takes-left-out {mu_band takes the reflecting point that mu_min leaves out} -body {
    list [format "%.4f %s" {*}[hoads::measure::mu_band [list $reflecting [through 1e9 0.985] $pad] 0 40e9]] \
        [format "%.4f %s" {*}[hoads::measure::mu_min [list $reflecting [through 1e9 0.985] $pad]]]
} -result {{0.9852 1e6} {4.0000 2e9}}

test mu-band-takes-through {mu_band takes a lossless through} -body {
    format "%.4f %s" {*}[hoads::measure::mu_band [list [through 1e9 0.985] $pad] 0 40e9]
} -result "[inverse 0.985] 1e9"

test mu-band-edge {a point at 40 GHz is not counted and one at 39.99 GHz is} -body {
    set amplifier {0.9 0 10 0 0.1 0 0.2 0}
    list [format "%.4f %s" {*}[hoads::measure::mu_band [list $pad [list 40e9 {*}$amplifier]] 0 40e9]] \
        [format "%.4f %s" {*}[hoads::measure::mu_band [list $pad [list 39.99e9 {*}$amplifier]] 0 40e9]]
} -result {{4.0000 2e9} {0.0980 39.99e9}}

test mu-band-two-minima {of two minima the lesser wins in either order} -body {
    set lesser {3e9 0.9 0 10 0 0.1 0 0.2 0}
    set greater $matched_under
    list [format "%.4f %s" {*}[hoads::measure::mu_band [list $greater $lesser] 0 40e9]] \
        [format "%.4f %s" {*}[hoads::measure::mu_band [list $lesser $greater] 0 40e9]]
} -result {{0.0980 3e9} {0.0980 3e9}}

test mu-band-none-below {a table with no point below 40 GHz is an error} -body {
    failure {hoads::measure::mu_band [list [list 40e9 {*}[lrange $pad 1 end]] [list 1e11 {*}[lrange $pad 1 end]]] 0 40e9}
} -match glob -result {{HOADS MEASURE} *no frequency from 0.0 to 40.0 GHz*}

test mu-band-low-edge {a point at the lower bound is counted and one just below it is not} -body {
    set amplifier {0.9 0 10 0 0.1 0 0.2 0}
    set band_pad [list 1e10 {*}[lrange $pad 1 end]]
    list [format "%.4f %s" {*}[hoads::measure::mu_band [list [list 3.09e9 {*}$amplifier] $band_pad] 3.1e9 40e9]] \
        [format "%.4f %s" {*}[hoads::measure::mu_band [list [list 3.1e9 {*}$amplifier] $band_pad] 3.1e9 40e9]]
} -result {{4.0000 1e10} {0.0980 3.1e9}}

test mu-band-garbled-table {a garbled S-parameter table is an error} -body {
    failure {hoads::measure::mu_band [hoads::measure::table [case garbled_stability.txt] 9] 0 40e9}
} -match glob -result {{HOADS MEASURE} *:2: "0.5x" is not a number*}

test mu-band-short-row {a row of eight values is an error} -body {
    failure {hoads::measure::mu_band [list {1e9 0 0 0.5 0 0.5 0 0}] 0 40e9}
} -match glob -result {{HOADS MEASURE} *holds 8 values, not 9*}

test mu-band-garbled-row {a row with a word for its frequency is an error, even at the band's edge} -body {
    failure {hoads::measure::mu_band [list $pad {high 0 0 0.5 0 0.5 0 0 0}] 0 40e9}
} -match glob -result {{HOADS MEASURE} *"high" in an S-parameter row is not a number*}

# decay of e^(-t / 0.25 ns) from 0.5 ns, read 2 ns later: 20 log(e) x 8 = 69.49 dB
proc decay {tau end} {
    set rows {}
    for {set index 0} {$index * 1e-12 <= $end} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend rows [list $time [expr {$time < 0.5e-9 ? 0.0 : exp(-($time - 0.5e-9) / $tau)}]]
    }
    return $rows
}

test ring-decay-hand {an exponential decay reads 20 log(e) t / tau within 0.05 dB} -body {
    expr {abs([hoads::measure::ring_decay [decay 0.25e-9 4e-9] 0.5e-9 2.5e-9] - 69.49) < 0.05}
} -result 1

test ring-decay-just-past {a time constant of 0.439 ns reads just under 40 dB} -body {
    set value [hoads::measure::ring_decay [decay 0.439e-9 4e-9] 0.5e-9 2.5e-9]
    list [expr {$value < 40.0}] [expr {$value > 39.7}]
} -result {1 1}

test ring-decay-short {a transient that ends before the later time is an error} -body {
    failure {hoads::measure::ring_decay [decay 0.25e-9 2e-9] 0.5e-9 2.5e-9}
} -match glob -result {{HOADS MEASURE} *ends at*before*}

# the same decay with a start-up of e^(-t / 0.1 ns) that has moved by a share of the peak before the step
proc unsettled {share} {
    set rows {}
    foreach row [decay 0.25e-9 4e-9] {
        lassign $row time value
        if {$time < 0.5e-9} {
            set value [expr {$share * (exp(-$time / 0.1e-9) - exp(-0.5e-9 / 0.1e-9)) / (1.0 - exp(-0.5e-9 / 0.1e-9))}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

test ring-decay-settled-inside {a start-up that moved by 0.9 % of the peak before the step is read} -body {
    expr {abs([hoads::measure::ring_decay [unsettled 0.009] 0.5e-9 2.5e-9] - 69.49) < 0.05}
} -result 1

test ring-decay-settled-past {a start-up that moved by 1.1 % of the peak before the step is an error} -body {
    failure {hoads::measure::ring_decay [unsettled 0.011] 0.5e-9 2.5e-9}
} -match glob -result {{HOADS MEASURE} *does not start from its operating point*}

test ring-decay-settled-falling {a start-up falling by 1.1 % of the peak is an error as well} -body {
    failure {hoads::measure::ring_decay [unsettled -0.011] 0.5e-9 2.5e-9}
} -match glob -result {{HOADS MEASURE} *does not start from its operating point*}

test ring-decay-still {an output that never moves is an error} -body {
    failure {hoads::measure::ring_decay {{0 0.0} {1e-9 0.0} {3e-9 0.0}} 0.5e-9 2.5e-9}
} -match glob -result {{HOADS MEASURE} *does not move*}

# amplitude and compression
test amplitude-hand {a 0.3 V sine at 6 GHz over ten whole periods reads 0.3 V} -body {
    set rows {}
    for {set index 0} {$index < 2000} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend rows [list $time [expr {0.3 * sin(2 * acos(-1) * 6e9 * $time + 0.7) + 0.05}]]
    }
    format %.4f [hoads::measure::amplitude $rows 6e9 0 [expr {10.0 / 6e9}]]
} -result 0.3000

test amplitude-few {a window of fewer than 20 samples is an error} -body {
    failure {hoads::measure::amplitude {{0 0} {1e-12 0}} 6e9 0 1e-9}
} -match glob -result {{HOADS MEASURE} *fewer than 20*}

# a gain of 10 dB that falls by 0.5 dB and then 1.5 dB at the last two of four levels:
# 1 dB down lies halfway between the third and fourth levels, at an output of 2.5 dBm
test compression-hand {the 1 dB point is interpolated in gain between levels} -body {
    format %.3f [hoads::measure::compression {{-20 -10} {-15 -5} {-10 -0.5} {-5 3.5}}]
} -result 1.500

test compression-none {a gain that never falls 1 dB is an error} -body {
    failure {hoads::measure::compression {{-20 -10} {-15 -5} {-10 -0.1}}}
} -match glob -result {{HOADS MEASURE} *does not fall 1 dB*}

cleanupTests
