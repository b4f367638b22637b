package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# run folder first, so tcltest does not report it as left behind
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests spiral]
configure {*}$argv

source [file join $root lib hoads spiral.tcl]
namespace import ::hoads::spiral::*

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

# hand calculation, w 5 um, s 2.1 um, d 60 um, 2 turns
#   din  = 60 um
#   dout = 60 + 2*5 + 2*(2.1 + 5 + 0.01) = 84.22 um
#   davg = (60 + 84.22)/2 = 72.11 um
#   rho  = (84.22 - 60)/(84.22 + 60) = 24.22/144.22 = 0.167938
#   L    = 2.25 * 4e-7*pi * 2^2 * 72.11e-6 / (1 + 3.55*0.167938)
#        = 8.155449e-10 / 1.596179 = 5.10936e-10 H
test hand-outer-diameter {outer diameter of the hand geometry} -body {
    within [outer_diameter 5 2.1 60 2] 84.22 1e-9
} -result 1

test hand-wheeler {Wheeler inductance of the hand geometry within 0.5 %} -body {
    within [wheeler 5 2.1 60 2] 5.10936e-10 0.005
} -result 1

# centre lines of the two turns, D = 65 um and 79.22 um
#   track = 8 tan(22.5 deg) * (65 + 79.22) = 3.31371 * 144.22 = 477.90 um
test hand-track-length {track length of the hand geometry within 0.1 %} -body {
    within [track_length 5 2.1 60 2] 477.90 0.001
} -result 1

# solved geometry for 1.6 nH
set solution [solve 1.6e-9]
dict with solution {}
set outer [outer_diameter $w $s $d $nr_r]

test solve-legal {solve 1.6e-9 returns a legal PCell geometry} -body {
    list [expr {$w >= 2.0}] [expr {$s >= 2.1}] [expr {$nr_r >= 1 && $nr_r == int($nr_r)}] \
        [expr {$d >= [minimum_diameter $w $s $nr_r]}] \
        [expr {abs($d * 100 - round($d * 100)) < 1e-6}] [expr {$outer <= 300.0}]
} -result {1 1 1 1 1 1}

test solve-wheeler {the solved geometry is within 0.5 % of 1.6 nH} -body {
    list [within [wheeler $w $s $d $nr_r] 1.6e-9 0.005] [within $L [wheeler $w $s $d $nr_r] 1e-12]
} -result {1 1}

test solve-current-sheet {current sheet agrees with Wheeler within 10 %} -body {
    within [current_sheet $w $s $d $nr_r] [wheeler $w $s $d $nr_r] 0.10
} -result 1

test solve-catches-factor {a factor of 2 falls outside the 10 % comparison} -body {
    within [expr {2.0 * [wheeler $w $s $d $nr_r]}] [current_sheet $w $s $d $nr_r] 0.10
} -result 0

# At the solved geometry w and s only move dout by 2(w - s), which the 10 %
# comparison cannot see, so the swap is shown on a single 10 um turn.
test solve-catches-swap {swapped width and spacing fall outside the 10 % comparison} -body {
    list [within [wheeler 10 2.1 60 1] [current_sheet 10 2.1 60 1] 0.10] \
        [within [wheeler 2.1 10 60 1] [current_sheet 10 2.1 60 1] 0.10]
} -result {1 0}

test solve-minimum-diameter {a target at the smallest spiral stops at the PCell minimum d} -body {
    set dmin [minimum_diameter 5 2.1 1]
    set smallest [wheeler 5 2.1 $dmin 1]
    set result [solve [expr {0.997 * $smallest}]]
    list [dict get $result nr_r] [expr {[dict get $result d] >= $dmin}] \
        [within [dict get $result L] [expr {0.997 * $smallest}] 0.005]
} -result {1 1 1}

# PCell view, drawn by KLayout with the kit's own PCell library
set klayoutdir [file join $root build tests spiral]
set script [file join $klayoutdir pcell.py]
set channel [open $script w]
puts $channel [string map [list @W@ $w @D@ $d @N@ $nr_r] {import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
topmetal2 = layout.layer(134, 0)
cases = [("solved", "@W@u", "2.1u", "@D@u", @N@), ("hand", "5u", "2.1u", "60u", 2),
         ("clamped", "5u", "2.1u", "10u", 3), ("single", "5u", "2.1u", "10u", 1)]
for name, w, s, d, turns in cases:
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": w, "s": s, "d": d, "nr_r": turns})
    box = cell.dbbox_per_layer(topmetal2)
    print("%s lEstim=%s width=%.3f" % (name, cell.pcell_parameters_by_name()["lEstim"], box.width()))
}]
close $channel

proc pcell_view {script} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set output [exec -ignorestderr -- klayout -zz -r $script]
    set view {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) lEstim=(\S+) width=([0-9.]+)$} $line -> name estimate width]} {
            dict set view $name [list $estimate $width]
        }
    }
    if {[dict size $view] != 4} {
        error "KLayout output not understood:\n$output"
    }
    return $view
}

test pcell-estimate {inductance from Wheeler, current sheet and the PCell} -body {
    set view [pcell_view $script]
    set estimate [lindex [dict get $view solved] 0]
    puts [format "1.6 nH spiral w %s um s %s um d %s um nr_r %d dout %.2f um:\
        Wheeler %.4f nH, current sheet %.4f nH, PCell lEstim %s (the PCell's fixed\
        default, it does not follow the geometry)" $w $s $d $nr_r $outer \
        [expr {[wheeler $w $s $d $nr_r] * 1e9}] [expr {[current_sheet $w $s $d $nr_r] * 1e9}] \
        $estimate]
    regexp {^[0-9.]+pH$} $estimate
} -result 1

test pcell-outer-diameter {outer diameters match the TopMetal2 extent the PCell draws} -body {
    set view [pcell_view $script]
    list [within [lindex [dict get $view solved] 1] $outer 1e-6] \
        [within [lindex [dict get $view hand] 1] [outer_diameter 5 2.1 60 2] 1e-6] \
        [within [lindex [dict get $view clamped] 1] \
            [outer_diameter 5 2.1 [minimum_diameter 5 2.1 3] 3] 1e-6] \
        [within [lindex [dict get $view single] 1] \
            [outer_diameter 5 2.1 [minimum_diameter 5 2.1 1] 1] 1e-6]
} -result {1 1 1 1}

# limits
test limit-width {width just below the kit minimum} -body {
    list [failure {wheeler 1.99 2.1 100 2}] [failure {solve 1.6e-9 -width 1.99}]
} -match glob -result {{{HOADS SPIRAL WIDTH} *width*minimum*} {{HOADS SPIRAL WIDTH} *width*}}

test limit-spacing {spacing just below the kit minimum} -body {
    list [failure {wheeler 5 2.09 100 2}] [failure {solve 1.6e-9 -space 2.09}]
} -match glob -result {{{HOADS SPIRAL SPACING} *spacing*minimum*} {{HOADS SPIRAL SPACING} *spacing*}}

test limit-turns-zero {zero turns} -body {
    failure {wheeler 5 2.1 100 0}
} -match glob -result {{HOADS SPIRAL TURNS} *turns*}

test limit-turns-negative {negative turns} -body {
    failure {outer_diameter 5 2.1 100 -2}
} -match glob -result {{HOADS SPIRAL TURNS} *turns*}

test limit-turns-fraction {a fraction of a turn} -body {
    failure {current_sheet 5 2.1 100 1.5}
} -match glob -result {{HOADS SPIRAL TURNS} *whole*}

test limit-target-small {a target below the smallest legal spiral} -body {
    failure {solve 1e-12}
} -match glob -result {{HOADS SPIRAL TARGET} *too small*}

test limit-target-large {a target beyond -maxdiameter and -maxturns} -body {
    failure {solve 1e-6}
} -match glob -result {{HOADS SPIRAL TARGET} *too large*}

test limit-target-zero {zero and negative targets} -body {
    list [failure {solve 0}] [failure {solve -1.6e-9}]
} -match glob -result {{{HOADS SPIRAL TARGET} *positive*} {{HOADS SPIRAL TARGET} *positive*}}

test limit-diameter {a diameter the PCell would replace by its minimum} -body {
    failure {wheeler 5 2.1 60 3}
} -match glob -result {{HOADS SPIRAL DIAMETER} *below the PCell minimum*}

test limit-missing {missing arguments} -body {
    list [failure {wheeler 5 2.1 60}] [failure {solve}]
} -match glob -result {{{HOADS SPIRAL ARGS} *missing argument turns*} {{HOADS SPIRAL ARGS} *missing argument target*}}

test limit-garbled {garbled numbers} -body {
    list [failure {solve 1.6nH}] [failure {solve abc}] [failure {solve {}}] \
        [failure {wheeler 5 2.1 abc 2}] [failure {wheeler 5u 2.1 60 2}] [failure {solve nan}]
} -match glob -result [lrepeat 6 {{HOADS SPIRAL NUMBER} *not a number*}]

test limit-option {an unknown solve option} -body {
    failure {solve 1.6e-9 -turns 3}
} -match glob -result {{HOADS SPIRAL OPTION} *unknown option*}

# least outer diameter
test least-outer-later {the least outer diameter wins when it comes last} -body {
    dict get [hoads::spiral::least_outer [list {nr_r 1 outer 198.1} {nr_r 2 outer 83.1}]] nr_r
} -result 2

test least-outer-first {the least outer diameter wins when it comes first} -body {
    dict get [hoads::spiral::least_outer [list {nr_r 2 outer 83.1} {nr_r 1 outer 198.1}]] nr_r
} -result 2

test solve-fewest-outer {0.8 nH takes two turns, whose outer diameter is smaller than one turn's} -body {
    dict get [solve 0.8e-9] nr_r
} -result 2

test inside-diameter-minimum {two turns exactly at the PCell minimum diameter, which lies between snapped values} -body {
    set dmin [minimum_diameter 5 2.1 2]
    list $dmin [outer_diameter 5 2.1 $dmin 2]
} -result {50.585 74.805}

# just inside the limits
test inside-width {width exactly at the kit minimum} -body {
    list [expr {[wheeler 2 2.1 100 2] > 0}] [dict get [solve 1.6e-9 -width 2] w]
} -result {1 2.0}

test inside-spacing {spacing exactly at the kit minimum} -body {
    expr {[wheeler 5 2.1 100 2] > 0}
} -result 1

test inside-turns {one turn at the PCell minimum diameter} -body {
    expr {[wheeler 5 2.1 [minimum_diameter 5 2.1 1] 1] > 0}
} -result 1

test inside-target-small {a target exactly at the smallest spiral} -body {
    set smallest [wheeler 5 2.1 [minimum_diameter 5 2.1 1] 1]
    set result [solve $smallest]
    list [dict get $result nr_r] [dict get $result d]
} -result {1 29.25}

test inside-target-large {a target exactly at the largest spiral within the limits} -body {
    # 125.78 um is the largest d on the grid that keeps 2 turns within 150 um
    set largest [wheeler 5 2.1 125.78 2]
    set result [solve $largest -maxturns 2 -maxdiameter 150]
    list [dict get $result nr_r] [dict get $result d] \
        [failure {solve [expr {1.01 * $largest}] -maxturns 2 -maxdiameter 150}]
} -match glob -result {2 125.78 {{HOADS SPIRAL TARGET} *too large*}}

cleanupTests
