package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests citimes]
file delete -force $rundir
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads citimes.tcl]
set cases [file join $root tests cases citimes]

proc case {name} {
    global cases
    file join $cases $name
}

# a fault folder whose files carry the given times, in the order given
proc fault_folder {name times} {
    global rundir
    set folder [file join $rundir $name faults one]
    file mkdir [file join $folder run]
    set number 0
    foreach time $times {
        set path [file join $folder [expr {$number % 2 ? "run" : "."}] file$number.log]
        close [open $path w]
        file mtime $path $time
        incr number
    }
    file dirname $folder
}

test citimes-steps {the benchmark's parts with their seconds} -body {
    hoads::citimes::steps [case times.txt]
} -result {build 120.5 tests 60 schematic-rows 300 signoff 600}

test citimes-checks {the seconds of each check of the report} -body {
    hoads::citimes::checks [case report.json]
} -result {lock 0.1 drc 6.6 faults 139.7}

test citimes-span-later-last {a fault's time runs from its first file to its last, the last written last} -body {
    hoads::citimes::faults [fault_folder later_last {1000 1010 1075}]
} -result {one 75}

test citimes-span-later-first {a fault's time runs from its first file to its last, the last written first} -body {
    hoads::citimes::faults [fault_folder later_first {1075 1010 1000}]
} -result {one 75}

test citimes-inside {parts that add up to 0.1 s under 45 minutes are within the budget} -body {
    lindex [hoads::citimes::table [hoads::citimes::steps [case inside.txt]] {} {} test] 1
} -result 1

test citimes-past {parts that add up to 0.1 s over 45 minutes are past the budget} -body {
    lindex [hoads::citimes::table [hoads::citimes::steps [case past.txt]] {} {} test] 1
} -result 0

test citimes-total {the table gives the sum of the parts} -body {
    set text [lindex [hoads::citimes::table [hoads::citimes::steps [case times.txt]] {drc 6.6} {one 75} test] 0]
    list [regexp {\| total of the parts \| 1080 \|} $text] [regexp {\| signoff check drc \| 7 \|} $text] [regexp {\| fault one \| 75 \|} $text]
} -result {1 1 1}

test citimes-garbled {a benchmark line that is not a part and its seconds is an error} -body {
    hoads::citimes::steps [case garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:2: line not understood*}

test citimes-negative {a negative time is an error} -body {
    hoads::citimes::steps [case negative.txt]
} -returnCodes error -match glob -result {*line not understood*}

test citimes-missing {a missing benchmark file is an error} -body {
    hoads::citimes::steps [case no_such.txt]
} -returnCodes error -match glob -result {*cannot read*}

test citimes-report-garbled {a report that is no JSON is an error} -body {
    hoads::citimes::checks [case garbled.json]
} -returnCodes error -match glob -result {*is no JSON report*}

test citimes-report-no-time {a check without its time is an error} -body {
    hoads::citimes::checks [case no_time.json]
} -returnCodes error -match glob -result {*check drc has no time*}

test citimes-no-faults {a missing fault folder is an error} -body {
    hoads::citimes::faults [file join $rundir no_such]
} -returnCodes error -match glob -result {*no fault folder*}

cleanupTests
