package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

proc runner {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trimright $output] \n] "child process exited*"]
    return [list $status [lindex $lines end] [join $lines \n]]
}

test runner-unknown-file {a name that is not a test file fails} -body {
    lassign [runner missing.test] status last output
    list $status $last [string match "*ERROR missing.test: no such test file*" $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-path-outside {a path out of tests/ fails} -body {
    lassign [runner ../README.md] status last
    list $status $last
} -result {1 {0 passed, 1 failed}}

test runner-one-known {a known name after an unknown one still fails} -body {
    lassign [runner delay.test missing.test] status last
    list $status $last
} -result {1 {0 passed, 1 failed}}

test runner-named-file {a named file runs alone, every case of it and no other} -body {
    lassign [runner delay.test] status last output
    set channel [open [file join $root tests delay.test]]
    set cases [regexp -all -line {^test } [read $channel]]
    close $channel
    list $status [expr {$last eq "$cases passed, 0 failed"}] [regexp {ERROR|FAILED|STALE} $output]
} -result {0 1 0}

cleanupTests
