package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

foreach library {spec datasheet rows} {
    source [file join $root lib hoads $library.tcl]
}
set cases [file join $root tests cases rows]

proc checked {values {limits limits.toml}} {
    global cases
    lassign [hoads::rows::specs [list [file join $cases $limits]]] rows corners
    hoads::rows::check $rows $corners [hoads::rows::values [list [file join $cases $values]]]
}

proc status {values name} {
    foreach result [checked $values] {
        if {[lindex $result 0] eq $name} {
            return [lrange $result 1 3]
        }
    }
    error "no row $name"
}

test rows-read {the rows, their points and the corner count} -body {
    lassign [hoads::rows::specs [list [file join $cases limits.toml]]] rows corners
    list $corners [lmap row $rows {list [dict get $row name] [dict get $row points] [dict get $row samples] [dict get $row stretch]}]
} -result {2 {{gain 2 0 0} {power 1 0 0} {gain_mismatch 1 3 0} {flat 1 0 1}}}

test rows-met {every binding row met, the stretch row missed without failing} -body {
    lassign [hoads::rows::report [checked met.csv]] table met
    list $met [lmap result [checked met.csv] {lrange $result 0 1}]
} -result {1 {{gain met} {power met} {gain_mismatch met} {flat {stretch missed}}}}

test rows-min-past {a figure 0.01 dB under a minimum is a miss} -body {
    lassign [hoads::rows::report [checked gain_past.csv]] table met
    list $met [status gain_past.csv gain]
} -result {0 {missed 8.99 {slow vdd=1.8}}}

test rows-min-inside {a figure 0.01 dB over a minimum is met} -body {
    status gain_inside.csv gain
} -result {met 9.01 {slow vdd=1.8}}

test rows-max-past {a figure 0.01 mW over a maximum is a miss} -body {
    status power_past.csv power
} -result {missed 30.01 slow}

test rows-max-inside {a figure 0.01 mW under a maximum is met} -body {
    status power_inside.csv power
} -result {met 29.99 slow}

test rows-worst-first {the worst figure is found on the first line of a row} -body {
    status worst_first.csv gain
} -result {met 9.1 {typical vdd=1.8}}

test rows-worst-last {the worst figure is found on the last line of a row} -body {
    status worst_last.csv gain
} -result {met 9.05 {slow vdd=2.2}}

test rows-short {a row with a figure missing at one corner and point is an error} -body {
    checked short.csv
} -returnCodes error -result {rows: row gain has 3 figures, not 4}

test rows-twice {a row with two figures at one place is an error} -body {
    checked twice.csv
} -returnCodes error -result {rows: row gain has two figures at one place}

test rows-no-figure {a binding row without any figure is an error} -body {
    checked no_power.csv
} -returnCodes error -result {rows: row power has no figure}

# the block's area is a figure of the layout, which signoff run judges after extraction
test rows-layout {a row on a figure of the layout is reported as such and gates nothing} -body {
    lassign [hoads::rows::report [checked layout_met.csv layout.toml]] table met
    list $met [checked layout_met.csv layout.toml]
} -result {1 {{power met 25 slow 2} {area layout {} {} 0}}}

test rows-layout-printed {a figure of the layout printed by a schematic run is an error} -body {
    checked layout_printed.csv layout.toml
} -returnCodes error -result {rows: row area is a figure of the layout, and a schematic run printed it}

test rows-layout-bench-missing {a bench row beside a layout row still needs its figure} -body {
    checked no_power.csv layout.toml
} -returnCodes error -result {rows: row power has no figure}

test rows-nan {a figure that is no finite number is an error} -body {
    checked nan.csv
} -returnCodes error -match glob -result {*value of power is no finite number: nan}

test rows-garbled {a garbled line is an error} -body {
    checked garbled.csv
} -returnCodes error -match glob -result {*line not understood: power,slow,25 mW}

test rows-extracted {a figure of another netlist is an error} -body {
    checked extracted.csv
} -returnCodes error -match glob -result {*figure of the extracted netlist, not of the schematic}

test rows-heading {a file without the heading of values.csv is an error} -body {
    checked heading.csv
} -returnCodes error -match glob -result {*header not understood*}

test rows-missing {a missing file is an error} -body {
    checked no_such.csv
} -returnCodes error -match glob -result {*cannot read*}

test rows-garbled-at {an at table that is not understood is an error} -body {
    checked met.csv garbled_at.toml
} -returnCodes error -match glob -result {*at*not understood*}

test rows-garbled-limit {a limit that is no number is an error} -body {
    checked met.csv garbled_max.toml
} -returnCodes error -match glob -result {*thirty*}

proc stat {values name {limits stats.toml}} {
    foreach result [checked $values $limits] {
        if {[lindex $result 0] eq $name} {
            return [lrange $result 1 3]
        }
    }
    error "no row $name"
}

test rows-3sigma-inside {mean plus three sigma 0.01 mW under a maximum is met} -body {
    stat stats_met.csv power_spread
} -result {met 29.99 {slow, 3sigma of 3 samples, high}}

test rows-3sigma-past {mean plus three sigma 0.01 mW over a maximum is a miss} -body {
    stat stats_power_past.csv power_spread
} -result {missed 30.01 {slow, 3sigma of 3 samples, high}}

test rows-3sigma-min-inside {mean less three sigma 0.01 dB over a minimum is met} -body {
    stat stats_met.csv gain_spread
} -result {met 9.01 {typical, 3sigma of 3 samples, low}}

test rows-3sigma-min-past {mean less three sigma 0.01 dB under a minimum is a miss} -body {
    stat stats_gain_past.csv gain_spread
} -result {missed 8.99 {typical, 3sigma of 3 samples, low}}

test rows-3sigma-worst-last {the worst point of a statistic row is found when it comes last} -body {
    stat stats_order.csv gain_spread
} -result {met 9.01 {slow, 3sigma of 3 samples, low}}

test rows-3sigma-low-side {of a row with both limits, the low side is the worst where it is nearer} -body {
    stat stats_met.csv band_spread
} -result {met 9.8 {typical, 3sigma of 3 samples, low}}

test rows-3sigma-high-side {of a row with both limits, the high side is the worst where it is nearer} -body {
    stat stats_order.csv band_spread
} -result {met 15.5 {typical, 3sigma of 3 samples, high}}

test rows-3sigma-alike {a 3sigma pair that is alike is an error} -body {
    checked stats_alike.csv stats.toml
} -returnCodes error -result {rows: row power_spread: the 3sigma pair at slow is alike, so no mismatch was drawn}

test rows-3sigma-short {a 3sigma row with one of its pair is an error} -body {
    checked stats_short.csv stats.toml
} -returnCodes error -result {rows: row power_spread has 1 figures, not 2}

test rows-3sigma-count {a statistic of another sample count is an error} -body {
    checked stats_wrong_count.csv stats.toml
} -returnCodes error -result {rows: row power_spread: slow, 3sigma of 20 samples is not the 3sigma of 3 samples}

test rows-3sigma-no-sample {a figure of a statistic row that names no statistic is an error} -body {
    checked stats_no_sample.csv stats.toml
} -returnCodes error -result {rows: row power_spread: slow names no statistic of samples}

test rows-statistic-garbled {a statistic that signoff does not know is an error} -body {
    checked stats_met.csv stats_garbled.toml
} -returnCodes error -match glob -result {*statistic three sigma is none of worst, mean, sigma, sigma/mean, 3sigma}

test rows-statistic-no-samples {a statistic without samples is an error} -body {
    checked stats_met.csv stats_no_samples.toml
} -returnCodes error -match glob -result {*row power_spread takes the statistic 3sigma without 2 or more samples}

cleanupTests
