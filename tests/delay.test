package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests delay]
file mkdir $rundir
configure {*}$argv

foreach library {measure spec datasheet rows} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases delay]
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE
set env(PDK) ihp-sg13g2
set pi [expr {acos(-1)}]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# The bandedge deck as signoff runs it, with a netlist of tests/cases/delay in place of the block,
# in its own folder. The kit's models are left out, because the netlists hold ideal parts only.
proc bandedge {name netlist} {
    global root kit cases rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $root benches bandedge.sp]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* bandedge bench on [file rootname $netlist]" ".param vdd=2.0" ".temp 27" \
        ".include [file join $cases $netlist]" {*}$body] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o run.log run.sp} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return $folder
}

# the printed figures of benches/figures.tcl bandedge on a folder, or its error
proc figures {folder} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches figures.tcl] bandedge $folder \
        none.spice 2>@1} output]
    if {$status} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# an element value of a case netlist in SI units, p and f suffixes only
proc element {netlist name} {
    global cases
    set channel [open [file join $cases $netlist]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+(\[0-9.\]+)(\[pf\])\$" $text -> value suffix]} {
        error "$netlist has no element $name"
    }
    expr {$value * ($suffix eq "p" ? 1e-12 : 1e-15)}
}

# Hand delay of two constant-k sections from their L and C: sqrt(LC) each, times the dispersion
# 1 / sqrt(1 - (f / fc)^2) averaged over the band, whose integral is fc asin(f / fc).
proc ladder_delay {netlist low high} {
    global pi
    set section [expr {sqrt([element $netlist L1] * [element $netlist C2])}]
    set cutoff [expr {1.0 / ($pi * $section)}]
    expr {2 * $section * $cutoff * (asin($high / $cutoff) - asin($low / $cutoff)) / ($high - $low)}
}

# rows of f, S21 in dB, re and im on the bench grid, 50 MHz steps from 1 to 30 GHz
proc table {magnitude phase {last 30e9}} {
    set rows {}
    for {set index 0} {1e9 + 50e6 * $index <= $last * (1 + 1e-9)} {incr index} {
        set f [expr {1e9 + 50e6 * $index}]
        set size [apply [list f $magnitude] $f]
        set angle [apply [list f $phase] $f]
        lappend rows [list $f [expr {20.0 * log10($size)}] [expr {$size * cos($angle)}] \
            [expr {$size * sin($angle)}]]
    }
    return $rows
}

proc linear {delay {last 30e9}} {
    table {expr {1.0}} [format {expr {-2 * $::pi * $f * %s}} $delay] $last
}

proc delay_ps {rows} {
    format %.4f [expr {[hoads::measure::group_delay $rows 2 3 3.1e9 8e9] * 1e12}]
}

# jumps of the wrapped phase between neighbouring points of the band
proc wraps {rows} {
    global pi
    set count 0
    set previous {}
    foreach row $rows {
        lassign $row f decibels re im
        if {$f < 3.1e9 - 1e6 || $f > 8e9 + 1e6} {
            continue
        }
        set angle [expr {atan2($im, $re)}]
        if {$previous ne {} && abs($angle - $previous) > $pi} {
            incr count
        }
        set previous $angle
    }
    return $count
}

# a delay held to the limits of limits.toml as hoads rows holds the schematic's figures
proc held {value} {
    global cases rundir
    set path [file join $rundir values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel [format "line_delay,typical,%.6g,ps,schematic" $value]
    close $channel
    lassign [hoads::rows::specs [list [file join $cases limits.toml]]] rows corners
    lindex [hoads::rows::check $rows $corners [hoads::rows::values [list $path]]] 0
}

proc bound {name} {
    global cases
    lassign [hoads::rows::specs [list [file join $cases limits.toml]]] rows corners
    dict get [lindex $rows 0] $name
}

# ideal ladders

test delay-ladder {two ideal LC sections with a 100 GHz cutoff are read within 2 % of their hand delay} -body {
    set hand [ladder_delay ladder.spice 3.1e9 8e9]
    set rows [hoads::measure::table [file join [bandedge ladder ladder.spice] band.txt] 4]
    set value [hoads::measure::group_delay $rows 2 3 3.1e9 8e9]
    list [expr {abs($value / $hand - 1) <= 0.02}] [format %.3f [expr {$hand * 1e12}]]
} -result {1 6.377}

test delay-ladder-figures {the bench prints the delay of two ideal LC sections with a 20 GHz cutoff within 2 % of their hand delay} -body {
    set hand [ladder_delay ladder_edge.spice 3.1e9 8e9]
    set figures [figures [bandedge ladder_edge ladder_edge.spice]]
    set value [expr {[dict get $figures line_delay_ps] * 1e-12}]
    list [expr {abs($value / $hand - 1) <= 0.02}] [format %.3f [expr {$hand * 1e12}]] \
        [dict exists $figures f3db_ghz]
} -result {1 33.246 1}

# phase wraps

test delay-wrap-once {a 70 ps delay that wraps through 180 degrees in mid-band} -body {
    set rows [table {expr {0.5}} {expr {-2 * $::pi * $f * 70e-12 + 2 * $::pi * 5.02e9 * 70e-12 - $::pi}}]
    list [delay_ps $rows] [wraps $rows]
} -result {70.0000 1}

test delay-wrap-several {a 700 ps delay that wraps through 180 degrees four times} -body {
    set rows [table {expr {0.5}} {expr {-2 * $::pi * $f * 700e-12}}]
    list [delay_ps $rows] [wraps $rows]
} -result {700.0000 4}

test delay-negative {a phase that rises over the band reads as a negative delay} -body {
    delay_ps [table {expr {1.0}} {expr {2 * $::pi * $f * 70e-12}}]
} -result -70.0000

# bounds of the row, 0.5 % inside and past each

test delay-min-inside {a delay 0.5 % above the least bound is met} -body {
    set value [expr {[hoads::measure::group_delay [linear [expr {[bound min] * 1.005e-12}]] 2 3 3.1e9 8e9] * 1e12}]
    lrange [held $value] 1 2
} -result {met 51.255}

test delay-min-past {a delay 0.5 % below the least bound is missed} -body {
    set value [expr {[hoads::measure::group_delay [linear [expr {[bound min] * 0.995e-12}]] 2 3 3.1e9 8e9] * 1e12}]
    lrange [held $value] 1 2
} -result {missed 50.745}

test delay-max-inside {a delay 0.5 % below the greatest bound is met} -body {
    set value [expr {[hoads::measure::group_delay [linear [expr {[bound max] * 0.995e-12}]] 2 3 3.1e9 8e9] * 1e12}]
    lrange [held $value] 1 2
} -result {met 68.655}

test delay-max-past {a delay 0.5 % above the greatest bound is missed} -body {
    set value [expr {[hoads::measure::group_delay [linear [expr {[bound max] * 1.005e-12}]] 2 3 3.1e9 8e9] * 1e12}]
    lrange [held $value] 1 2
} -result {missed 69.345}

# phase steps: 89 degrees at 5 GHz over 4.9 GHz of band is 50.45 ps

test delay-step-inside {a phase step of 89 degrees between two points is unwrapped} -body {
    delay_ps [table {expr {1.0}} {expr {$f > 5.01e9 ? -89.0 * $::pi / 180 : 0.0}}]
} -result 50.4535

test delay-step-past {a phase step of 91 degrees between two points is an error} -body {
    failure {hoads::measure::group_delay [table {expr {1.0}} {expr {$f > 5.01e9 ? -91.0 * $::pi / 180 : 0.0}}] \
        2 3 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} {*steps by -91.0 degrees at 5.05e+09 Hz*}}

test delay-step-past-rising {a rising phase step of 91 degrees between two points is an error} -body {
    failure {hoads::measure::group_delay [table {expr {1.0}} {expr {$f > 5.01e9 ? 91.0 * $::pi / 180 : 0.0}}] \
        2 3 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} {*steps by 91.0 degrees at 5.05e+09 Hz*}}

# tables that can't be read

test delay-zero {a point where S21 is zero has no phase and is an error} -body {
    set rows [linear 70e-12]
    lset rows 80 2 0.0
    lset rows 80 3 0.0
    failure {hoads::measure::group_delay $rows 2 3 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} {*zero at 5e+09 Hz*}}

test delay-short {a table that ends at 7.9 GHz is an error} -body {
    failure {hoads::measure::group_delay [linear 70e-12 7.9e9] \
        2 3 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} {*does not reach both edges*}}

test delay-missing-column {rows without the imaginary column are an error} -body {
    set rows [lmap row [linear 70e-12] {lrange $row 0 2}]
    failure {hoads::measure::group_delay $rows 2 3 3.1e9 8e9}
} -match glob -result {{HOADS MEASURE} {*no number*}}

test delay-figures-missing-column {the bench refuses a band.txt without the imaginary column} -body {
    figures [file join $cases missing_column]
} -returnCodes error -match glob -result {figures: measure: *band.txt:1: expected 4 columns*}

test delay-figures-garbled {the bench refuses a garbled band.txt} -body {
    figures [file join $cases garbled]
} -returnCodes error -match glob -result {figures: measure: *band.txt:2: "-1.2x5e-01" is not a number*}

cleanupTests
