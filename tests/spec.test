package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# run folder first, so tcltest does not report it as left behind
set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests spec]
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads spec.tcl]

set cases [file join $root tests cases spec]
set limits [file join $root signoff distributed_lna.limits.toml]

# error code and message of a call that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# the same for a case file, with its path written as FILE
proc refusal {command name args} {
    global cases
    set path [file join $cases $name]
    set result [failure [list hoads::spec::$command $path {*}$args]]
    return [string map [list $path FILE] $result]
}

proc case {name} {
    global cases
    hoads::spec::read [file join $cases $name]
}

# default spec
test spec-default {the default spec with its values in SI units} -body {
    set spec [hoads::spec::read [file join $root specs uwb.spec]]
    dict remove $spec path lines
} -result {band_low_hz 3100000000.0 band_high_hz 10600000000.0 source_ohm 50.0\
    load_ohm 50.0 sections 2 vdd_nominal 2.0 vdd_low 1.8 vdd_high 2.2 temp_low -40.0\
    temp_high 125.0}

test spec-default-sections {the default spec passes the two-section check} -body {
    hoads::spec::require_sections [hoads::spec::read [file join $root specs uwb.spec]] 2
} -result {}

test spec-comments {comments of both kinds, blanks around keys and no blanks around =} -body {
    set spec [case comments.spec]
    list [dict get $spec band_low_hz] [dict get $spec band_high_hz]
} -result {3100000000.0 10600000000.0}

# files, sections and keys
test refuse-missing-file {a spec file that does not exist} -body {
    refusal read absent.spec
} -result {{HOADS SPEC FILE} {FILE: no such file or not readable}}

test refuse-missing-section {a missing section is reported on the last line} -body {
    refusal read missing_section.spec
} -match glob -result {{HOADS SPEC MISSING} {FILE:16: section *temperature* is missing}}

test refuse-missing-key {a missing key is reported on the line of its section} -body {
    refusal read missing_key.spec
} -match glob -result {{HOADS SPEC MISSING} {FILE:3: section *band* has no key high_ghz}}

test refuse-unknown-section {a misspelt section} -body {
    refusal read unknown_section.spec
} -match glob -result {{HOADS SPEC UNKNOWN} {FILE:3: unknown section *bands*}}

test refuse-unknown-key {a misspelt key} -body {
    refusal read unknown_key.spec
} -match glob -result {{HOADS SPEC UNKNOWN} {FILE:4: unknown key lowghz *low_ghz, high_ghz}}

test refuse-duplicate-key {a key given twice} -body {
    refusal read duplicate_key.spec
} -match glob -result {{HOADS SPEC DUPLICATE} {FILE:6: key low_ghz appears again, first on line 4}}

test refuse-duplicate-section {a section given twice} -body {
    refusal read duplicate_section.spec
} -match glob -result {{HOADS SPEC DUPLICATE} {FILE:22: section *band* appears again, first on line 3}}

test refuse-not-understood {a key without =} -body {
    refusal read not_understood.spec
} -match glob -result {{HOADS SPEC SYNTAX} {FILE:12: line not understood*}}

test refuse-empty-key {a value without key} -body {
    refusal read empty_key.spec
} -match glob -result {{HOADS SPEC SYNTAX} {FILE:9: line not understood*}}

test refuse-key-before-section {a key above the first section} -body {
    refusal read key_before_section.spec
} -match glob -result {{HOADS SPEC SYNTAX} {FILE:2: key low_ghz stands before the first section}}

# numbers
test refuse-garbled {garbled numbers on their own lines} -body {
    list [refusal read garbled_unit.spec] [refusal read garbled_word.spec] \
        [refusal read garbled_empty.spec] [refusal read garbled_nan.spec] \
        [refusal read garbled_inf.spec] [refusal read garbled_huge.spec]
} -match glob -result [list \
    {{HOADS SPEC NUMBER} {FILE:4: low_ghz "3.1GHz" is not a plain decimal number*}} \
    {{HOADS SPEC NUMBER} {FILE:5: high_ghz "abc" is not a plain decimal number*}} \
    {{HOADS SPEC NUMBER} {FILE:9: load_ohm "" is not a plain decimal number*}} \
    {{HOADS SPEC NUMBER} {FILE:15: nominal_v "nan" is not a plain decimal number*}} \
    {{HOADS SPEC NUMBER} {FILE:20: high_c "inf" is not a plain decimal number*}} \
    {{HOADS SPEC NUMBER} {FILE:8: source_ohm "1e400" is out of range*}}]

# band
test limit-band-equal {band edges equal} -body {
    refusal read band_equal.spec
} -match glob -result {{HOADS SPEC BAND} {FILE:4: lower band edge 10.6 GHz is not below the upper edge 10.6 GHz (line 5)}}

test limit-band-above {lower edge 0.001 GHz above the upper one} -body {
    refusal read band_above.spec
} -match glob -result {{HOADS SPEC BAND} {FILE:4: lower band edge 10.601 GHz is not below the upper edge 10.6 GHz (line 5)}}

test limit-band-zero {lower edge at 0 GHz} -body {
    refusal read band_zero.spec
} -match glob -result {{HOADS SPEC BAND} {FILE:4: lower band edge 0 GHz must be positive}}

test inside-band {lower edge 0.001 GHz below the upper one} -body {
    dict get [case band_below.spec] band_low_hz
} -result 10599000000.0

# ports
test refuse-impedance {zero and negative port impedances} -body {
    list [refusal read source_zero.spec] [refusal read load_negative.spec]
} -match glob -result {{{HOADS SPEC IMPEDANCE} {FILE:8: source_ohm 0 ohm must be positive}}\
    {{HOADS SPEC IMPEDANCE} {FILE:9: load_ohm -50 ohm must be positive}}}

# line sections
test refuse-sections {zero and fractional section counts} -body {
    list [refusal read sections_zero.spec] [refusal read sections_fraction.spec]
} -match glob -result {{{HOADS SPEC SECTIONS} {FILE:12: sections 0 is not a whole number*}}\
    {{HOADS SPEC SECTIONS} {FILE:12: sections 2.5 is not a whole number*}}}

test sections-three-read {three sections are accepted by read} -body {
    dict get [case sections_three.spec] sections
} -result 3

test sections-three-generators {three sections are refused by the two-section generators} -body {
    set spec [case sections_three.spec]
    string map [list [dict get $spec path] FILE] [failure {hoads::spec::require_sections $spec 2}]
} -match glob -result {{HOADS SPEC UNSUPPORTED} {FILE:12: sections = 3, but the generators build only 2 sections*next release}}

# supply
test refuse-supply {a nominal supply of 0 V} -body {
    refusal read supply_zero.spec
} -match glob -result {{HOADS SPEC SUPPLY} {FILE:15: nominal_v 0 V must be positive}}

test refuse-tolerance-negative {a negative tolerance} -body {
    refusal read tolerance_negative.spec
} -match glob -result {{HOADS SPEC TOLERANCE} {FILE:16: tolerance_pct -1 must be*}}

test limit-tolerance-fifty {a tolerance of 50 %} -body {
    refusal read tolerance_fifty.spec
} -match glob -result {{HOADS SPEC TOLERANCE} {FILE:16: tolerance_pct 50 must be*}}

test inside-tolerance {a tolerance of 49.9 %} -body {
    set spec [case tolerance_below_fifty.spec]
    list [format %.4f [dict get $spec vdd_low]] [format %.4f [dict get $spec vdd_high]]
} -result {1.0020 2.9980}

# temperature
test limit-temperature-equal {low and high temperature equal} -body {
    refusal read temperature_equal.spec
} -match glob -result {{HOADS SPEC TEMPERATURE} {FILE:19: low_c 125 degC is not below high_c 125 degC (line 20)}}

test inside-temperature {low temperature 0.1 degC below the high one} -body {
    dict get [case temperature_below.spec] temp_low
} -result 124.9

# limits file
test limits-corners {the five corners of the limits file, in file order} -body {
    set corners [hoads::spec::corners $limits]
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set slow [lindex $corners 1]
    list $names [dict get $slow process] [dict get $slow hbt] [dict get $slow vdd] [dict get $slow temp]
} -result {{typical slow fast slow_low_res fast_high_res} ss wcs 1.8 125.0}

test limits-rows {pdc and s21_avg rows of the limits file} -body {
    set rows [hoads::spec::rows $limits]
    list [dict get $rows pdc] [dict get $rows s21_avg]
} -result {{figure dc.pdc_mw max 30.0} {figure sparam.s21_avg_db min 9.0}}

test refuse-corner-missing-key {a corner table without temp} -body {
    refusal corners corner_missing_key.toml
} -match glob -result {{HOADS SPEC MISSING} {FILE:12: *corner* table has no key temp}}

test refuse-corner-garbled {a corner voltage with a unit} -body {
    refusal corners corner_garbled.toml
} -match glob -result {{HOADS SPEC NUMBER} {FILE:9: vdd "2.0V" is not a plain decimal number*}}

test refuse-corner-unquoted {a corner string without quotes} -body {
    refusal corners corner_unquoted.toml
} -match glob -result {{HOADS SPEC VALUE} {FILE:5: process tt is not a string in double quotes}}

test refuse-corner-duplicate {two corners of the same name} -body {
    refusal corners corner_duplicate.toml
} -match glob -result {{HOADS SPEC DUPLICATE} {FILE:13: corner typical appears again*}}

test refuse-row-garbled {a row limit with a unit} -body {
    refusal rows row_garbled.toml
} -match glob -result {{HOADS SPEC NUMBER} {FILE:15: max "30 mW" is not a plain decimal number*}}

test refuse-limits-missing-file {a limits file that does not exist} -body {
    refusal corners absent.toml
} -result {{HOADS SPEC FILE} {FILE: no such file or not readable}}

# corner choice
test pick-unknown {an unknown corner name} -body {
    failure {hoads::spec::pick_corners [hoads::spec::corners $limits] {slow slo}}
} -result {{HOADS SPEC CORNER} {--corners: unknown corner "slo", known corners are typical,\
    slow, fast, slow_low_res, fast_high_res}}

test pick-order {corners come in the order named} -body {
    set names {}
    foreach corner [hoads::spec::pick_corners [hoads::spec::corners $limits] fast_high_res,slow,typical] {
        lappend names [dict get $corner name]
    }
    set names
} -result {fast_high_res slow typical}

test pick-none {no names pick every corner} -body {
    set corners [hoads::spec::corners $limits]
    expr {[hoads::spec::pick_corners $corners {}] eq $corners}
} -result 1

test pick-twice {a corner named twice} -body {
    failure {hoads::spec::pick_corners [hoads::spec::corners $limits] {slow slow}}
} -result {{HOADS SPEC CORNER} {--corners: corner "slow" is named twice}}

# kit
test kit-missing {a kit path that does not exist} -setup {
    set here [pwd]
    cd $rundir
} -body {
    failure {hoads::spec::kit nokit}
} -cleanup {
    cd $here
} -result {{HOADS SPEC KIT} {kit path nokit does not exist}}

test kit-no-models {a folder without the kit models} -body {
    string map [list $cases FOLDER] [failure {hoads::spec::kit $cases}]
} -result {{HOADS SPEC KIT} {kit path FOLDER holds no libs.tech/ngspice/models/cornerHBT.lib}}

test kit-file {a file instead of a folder} -body {
    refusal kit comments.spec
} -result {{HOADS SPEC KIT} {kit path FILE is not a directory}}

test kit-sg13g2 {the installed kit} -body {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2]
    expr {[hoads::spec::kit $path] eq [file normalize $path]}
} -result 1

cleanupTests
