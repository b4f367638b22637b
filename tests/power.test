package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

foreach library {files datasheet power size} {
    source [file join $root lib hoads $library.tcl]
}
set cases [file join $root tests cases power]

proc case {name} {
    global cases
    file join $cases $name
}

proc rounded {record} {
    foreach block {extracted schematic} {
        foreach field {low high mean sigma ratio pdc} {
            dict set record $block $field [format %.6f [dict get $record $block $field]]
        }
    }
    dict set record added [format %.6f [dict get $record added]]
}

# 26 and 29 mW give a mean of 27.5 and a sigma of 0.5 mW, 26.8 and 29.8 mW a mean of 28.3 mW
test power-by-hand {mean, sigma, sigma/mean and the power that extraction added, of a small pair} -body {
    rounded [hoads::power::spread {a run} [case extracted.csv] [case schematic.csv]]
} -result {label {a run} point {fast temp=125 vdd=2.2} samples 20 extracted {low 26.000000 high 29.000000 mean 27.500000 sigma 0.500000 ratio 0.018182 pdc 27.500000} schematic {low 26.800000 high 29.800000 mean 28.300000 sigma 0.500000 ratio 0.017668 pdc 28.250000} added -0.750000}

test power-orders {the two entries of the statistic give the same record in either order} -body {
    set first [hoads::power::spread {a run} [case extracted.csv] [case schematic.csv]]
    set second [hoads::power::spread {a run} [case extracted_swapped.csv] [case schematic_swapped.csv]]
    list [string equal $first $second] [dict get $second extracted low] [dict get $second schematic high]
} -result {1 26.0 29.8}

test power-one-entry {a pdc_mismatch row with one entry only is refused} -body {
    hoads::power::spread {a run} [case one_entry.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*pdc_mismatch has 1 entries on the layout netlist*}

test power-three-entries {a pdc_mismatch row with a third entry is refused} -body {
    hoads::power::spread {a run} [case three_entries.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*pdc_mismatch has 3 entries on the layout netlist*}

test power-two-points {two entries at different places are refused} -body {
    hoads::power::spread {a run} [case two_points.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*lie at fast temp=125 vdd=2.2, 3sigma of 20 samples and at fast temp=125 vdd=2.0*}

test power-no-pdc {no pdc entry at the statistic's point is refused} -body {
    hoads::power::spread {a run} [case no_pdc.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*no pdc on the layout netlist at fast temp=125 vdd=2.2}

test power-garbled {a garbled number is refused} -body {
    hoads::power::spread {a run} [case garbled.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*garbled.csv:4: line not understood*}

test power-not-a-number {a pdc of nan is refused} -body {
    hoads::power::spread {a run} [case not_a_number.csv] [case schematic.csv]
} -returnCodes error -match glob -result {*pdc at fast temp=125 vdd=2.2 is no number: nan}

test power-missing {a missing values file is refused} -body {
    hoads::power::spread {a run} [case extracted.csv] [case no_such.csv]
} -returnCodes error -match glob -result {*cannot read*no_such.csv}

test power-files-swapped {the schematic's values given as the extracted block's are refused} -body {
    hoads::power::spread {a run} [case schematic.csv] [case extracted.csv]
} -returnCodes error -match glob -result {*pdc_mismatch has 0 entries on the layout netlist*}

test power-other-point {a schematic statistic at another point is refused} -body {
    hoads::power::spread {a run} [case extracted.csv] [case other_point.csv]
} -returnCodes error -match glob -result {*takes point fast temp=125 vdd=2.2 on the extracted block and fast temp=125 vdd=2.0 on the schematic}

test power-record-round-trip {the written record gives back the figures} -body {
    set record [hoads::power::spread {a run} [case extracted.csv] [case schematic.csv]]
    set path [file join $root build tests power power_spread.tcl]
    file mkdir [file dirname $path]
    hoads::write_file $path [hoads::power::file_text $record test]
    string equal [hoads::power::record $path] $record
} -result 1

test power-record-garbled {a record with a garbled figure is refused} -body {
    hoads::power::record [case record_garbled.tcl]
} -returnCodes error -match glob -result {*28.x is no number}

test power-record-no-block {a record without the schematic is refused} -body {
    hoads::power::record [case record_no_schematic.tcl]
} -returnCodes error -match glob -result {*the record has no schematic}

test power-record-missing {a missing record is refused} -body {
    hoads::power::record [case no_such.tcl]
} -returnCodes error -match glob -result {*cannot read*}

# the limits: the sizing's sigma/mean at least the extracted block's, its offset at least the
# power added and never below zero
set measured {extracted {ratio 0.015} added 0.4}
set lowered {extracted {ratio 0.015} added -0.75}

test power-covered {a spread and an offset equal to the record's cover it} -body {
    hoads::power::shortfalls $measured 0.015 0.0004
} -result {}

test power-spread-short {a spread just below the record's is short} -body {
    hoads::power::shortfalls $measured 0.0149 0.0004
} -result {{sigma/mean 0.0149 is below the extracted block's 0.0150}}

test power-offset-short {an offset just below the power added is short} -body {
    hoads::power::shortfalls $measured 0.015 0.000399
} -result {{the extraction offset of 0.399 mW is below the 0.400 mW that extraction added}}

test power-lowered {a power that extraction lowers needs no offset} -body {
    hoads::power::shortfalls $lowered 0.015 0.0
} -result {}

test power-lowered-room {a negative offset is short where extraction lowered the power} -body {
    hoads::power::shortfalls $lowered 0.015 -0.0001
} -result {{the extraction offset of -0.100 mW is below the 0.000 mW that extraction added}}

test power-sizing-covers {the sizing's spread and offset cover the committed record} -body {
    hoads::power::shortfalls [hoads::power::record [file join $root layout power_spread.tcl]] \
        $hoads::size::spread_sigma $hoads::size::extraction_offset
} -result {}

cleanupTests
