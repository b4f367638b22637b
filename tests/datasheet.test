package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests datasheet]
configure {*}$argv

source [file join $root lib hoads spec.tcl]
source [file join $root lib hoads datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

set values [hoads::datasheet::values [file join $cases values.csv]]

test worst-greatest-middle {the greatest power is found in the middle of its rows} -body {
    hoads::datasheet::worst $values pdc schematic max
} -result {28.68 {fast temp=125 vdd=2.2} 3 mW}

test worst-least-first {the least S21 is found on its first row} -body {
    hoads::datasheet::worst $values s21_avg schematic min
} -result {13.33 {slow temp=125 vdd=1.8} 2 dB}

test worst-least-reversed {the least S21 is found on its last row when the order turns} -body {
    hoads::datasheet::worst [lreverse $values] s21_avg schematic min
} -result {13.33 {slow temp=125 vdd=1.8} 2 dB}

test worst-tie {of equal values the first place in sorted order is taken, in either order of the rows} -body {
    set tied {{stability {typical temp=27} 1.00002 {} schematic} {stability {fast temp=-40} 1.00002 {} schematic}}
    list [lindex [hoads::datasheet::worst $tied stability schematic min] 1] \
        [lindex [hoads::datasheet::worst [lreverse $tied] stability schematic min] 1]
} -result {{fast temp=-40} {fast temp=-40}}

test worst-other-netlist {values of the schematic are not taken for the extracted column} -body {
    hoads::datasheet::worst $values pdc extracted max
} -result {}

test sheet-both-bounds {a row with two bounds shows its least and greatest value} -body {
    set limits [list [list band_edge {figure bandedge.f3db_ghz min 9.54 max 15.9} both]]
    lindex [split [hoads::datasheet::sheet $values $limits test] \n] end-1
} -result {| band_edge | at least 9.54, at most 15.9 | 11.83 to 13.5 GHz | fast temp=-40 vdd=2.2; slow temp=125 vdd=1.8 | 2 | not extracted |}

test sheet-extracted {a row with extracted values shows their worst beside the schematic's} -body {
    set both [hoads::datasheet::values [file join $cases values_extracted.csv]]
    set limits [list [list pdc {figure dc.pdc_mw max 30.0} max]]
    lindex [split [hoads::datasheet::sheet $both $limits test] \n] end-1
} -result {| pdc | at most 30.0 | 28.68 mW | fast temp=125 vdd=2.2 | 3 | 29.1 mW at fast temp=125 vdd=2.2 (2 runs) |}

test sheet-area {the block's area is printed once the report holds it} -body {
    set limits [list [list pdc {figure dc.pdc_mw max 30.0} max]]
    set text [hoads::datasheet::sheet $values $limits test [hoads::datasheet::area [file join $cases report_area.json]]]
    regexp {covers 412346 um\^2} $text
} -result 1

# values.csv holds no figure of the layout, so the area row takes the report's
test sheet-area-row {the area row shows the report's area in the extracted column} -body {
    set limits [list [list area {figure distributed_lna.area_um2 max 800000.0} max]]
    lindex [split [hoads::datasheet::sheet $values $limits test [hoads::datasheet::area [file join $cases report_area.json]]] \n] end-1
} -result {| area | at most 800000.0 | a figure of the layout | | | 412346 um^2, the lvs figure of the sign-off run |}

test sheet-area-row-none {the area row of a block without a layout waits for it} -body {
    set limits [list [list area {figure distributed_lna.area_um2 max 800000.0} max]]
    lindex [split [hoads::datasheet::sheet $values $limits test] \n] end-1
} -result {| area | at most 800000.0 | a figure of the layout | | | not extracted |}

test area-none {a report without the block's area gives none} -body {
    hoads::datasheet::area [file join $cases report_no_area.json]
} -result {}

test area-negative {an area that is no positive number is an error} -body {
    failure {hoads::datasheet::area [file join $cases report_bad_area.json]}
} -match glob -result {{HOADS DATASHEET} *no positive number*}

test area-garbled {a report that is no JSON is an error} -body {
    failure {hoads::datasheet::area [file join $cases report_garbled.json]}
} -match glob -result {{HOADS DATASHEET} *no sign-off report*}

test area-missing {a missing report is an error} -body {
    failure {hoads::datasheet::area [file join $cases no_such.json]}
} -match glob -result {{HOADS DATASHEET} *cannot read*}

test values-garbled {a value with its unit inside is an error} -body {
    failure {hoads::datasheet::values [file join $cases garbled.csv]}
} -match glob -result {{HOADS DATASHEET} *:2: line not understood*}

test values-quoted {a quoted place with a comma in it is one field} -body {
    lmap entry [hoads::datasheet::values [file join $cases quoted.csv]] {lrange $entry 1 2}
} -result {{{fast temp=125 vdd=2.2, 3sigma of 20 samples} 25.9} {{fast temp=125 vdd=2.2, 3sigma of 20 samples} 29.0}}

test values-open-quote {a quote left open is an error} -body {
    failure {hoads::datasheet::values [file join $cases open_quote.csv]}
} -match glob -result {{HOADS DATASHEET} *:2: line not understood*}

test values-header {a file of another form is an error} -body {
    failure {hoads::datasheet::values [file join $cases header.csv]}
} -match glob -result {{HOADS DATASHEET} *:1: header not understood*}

test values-missing {a missing file is an error} -body {
    failure {hoads::datasheet::values [file join $cases no_such.csv]}
} -match glob -result {{HOADS DATASHEET} *cannot read*}

# A case of the stability table is copied into build/tests with its post.txt files as the post.log
# that signoff leaves in each run folder, because log files are kept out of git.
proc sign_off_folder {name} {
    global root cases
    set folder [file join $root build tests datasheet $name]
    file delete -force $folder
    file copy [file join $cases $name] $folder
    foreach path [glob -nocomplain -directory $folder */*/post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    file join $folder values.csv
}

set stability_limits {
    {stability {figure stability.mu_min min 1.0} min}
    {stability_lead {figure stability_lead.mu_min min 1.0} min}
}

# The least mu_band and the least mu_min fall at different places of each row, and in the other
# order of the file for stability_lead.
test sheet-stability {each stability row shows its least mu_band and the frequency of its least mu_min} -body {
    set values [hoads::datasheet::values [sign_off_folder stability]]
    lrange [split [hoads::datasheet::sheet $values $stability_limits test] \n] end-2 end-1
} -result {{| stability | 0.999993 at 0.003467 GHz, typical temp=27 vdd=2.0 | 263 GHz | not extracted |  |} {| stability_lead | 1.2 at 14.45 GHz, typical temp=27 vdd=2.0 | 11.5 GHz | not extracted |  |}}

test sheet-stability-reversed {the stability table does not follow the order of the runs} -body {
    set values [lreverse [hoads::datasheet::values [sign_off_folder stability]]]
    lrange [split [hoads::datasheet::sheet $values $stability_limits test] \n] end-2 end-1
} -result {{| stability | 0.999993 at 0.003467 GHz, typical temp=27 vdd=2.0 | 263 GHz | not extracted |  |} {| stability_lead | 1.2 at 14.45 GHz, typical temp=27 vdd=2.0 | 11.5 GHz | not extracted |  |}}

test sheet-stability-extracted {the extracted runs fill the extracted column} -body {
    set values [concat [hoads::datasheet::values [sign_off_folder stability]] \
        [hoads::datasheet::values [sign_off_folder stability_extracted]]]
    lindex [split [hoads::datasheet::sheet $values $stability_limits test] \n] end-2
} -result {| stability | 0.999993 at 0.003467 GHz, typical temp=27 vdd=2.0 | 263 GHz | 0.99999 at 0.003467 GHz, fast temp=-40 vdd=2.2 | 263 GHz |}

test sheet-stability-no-log {a run without its post.log is an error} -body {
    set values [hoads::datasheet::values [sign_off_folder stability_no_log]]
    failure {hoads::datasheet::sheet $values $stability_limits test}
} -match glob -result {{HOADS DATASHEET} *cannot read */stability/typical_temp_27_vdd_2.0/post.log*}

test sheet-stability-no-band {a post.log without mu_band is an error} -body {
    set values [hoads::datasheet::values [sign_off_folder stability_no_band]]
    failure {hoads::datasheet::sheet $values $stability_limits test}
} -match glob -result {{HOADS DATASHEET} *post.log prints no mu_band*}

test sheet-stability-other-run {a post.log whose mu_min differs from the row's value in its last digit is an error} -body {
    set values [hoads::datasheet::values [sign_off_folder stability_other_run]]
    failure {hoads::datasheet::sheet $values $stability_limits test}
} -match glob -result {{HOADS DATASHEET} *prints mu_min = 1.00473, not the row's 1.00472*}

test sheet-stability-garbled {a post.log with nan for mu_band is an error} -body {
    set values [hoads::datasheet::values [sign_off_folder stability_garbled]]
    failure {hoads::datasheet::sheet $values $stability_limits test}
} -match glob -result {{HOADS DATASHEET} *mu_band = nan is not a number*}

test sheet-stability-no-file {a stability value that names no values.csv is an error} -body {
    failure {hoads::datasheet::sheet {{stability {typical temp=27} 1.00472 {} schematic}} $stability_limits test}
} -match glob -result {{HOADS DATASHEET} *no values.csv is named for stability at typical temp=27*}

# the lead record of make lead-sweep: both points, their largest lead and mu at 100 pH
set leads {
    {fast, -40 C, 2.2 V} {label {the extracted block of 0000000} statement {85 pH (mu below 1 at 88 pH)}
        sweep {0.0 {1.001 45} 1e-10 {0.7288 44} 1.5e-10 {0.4 43}}}
    {typical, 27 C, 2.0 V} {label {the extracted block of 0000000} statement {at least 150 pH, the largest lead run}
        sweep {0.0 {1.002 46} 1e-10 {1.0011 45} 1.5e-10 {1.001 44}}}
}

test datasheet-leads {the largest lead and mu at 100 pH of each point follow the stability table} -body {
    lrange [split [hoads::datasheet::sheet $values $limits test {} $leads] \n] end-4 end-1
} -result {{| point | largest lead with mu_min at 1 or above | mu_min at 100 pH, not binding |} {| --- | --- | --- |} {| fast, -40 C, 2.2 V | 85 pH (mu below 1 at 88 pH) | 0.7288 |} {| typical, 27 C, 2.0 V | at least 150 pH, the largest lead run | 1.001 |}}

test datasheet-leads-no-100 {an entry without a run at 100 pH is refused} -body {
    dict set leads {fast, -40 C, 2.2 V} sweep {0.0 {1.001 45} 1.5e-10 {0.4 43}}
    failure {hoads::datasheet::sheet $values $limits test {} $leads}
} -match glob -result {*entry fast, -40 C, 2.2 V has no run at 100 pH?}

test datasheet-leads-no-statement {an entry of the old record, without its largest lead, is refused} -body {
    failure {hoads::datasheet::sheet $values $limits test {} {after {label x sweep {1e-10 {0.5 44}}}}}
} -match glob -result {*entry after has no statement?}

cleanupTests
