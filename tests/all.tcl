package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set pending [file join $root signoff pending]

# listed misses
if {[catch {open $pending} channel]} {
    puts "signoff/pending cannot be read: $channel"
    exit 1
}
set misses [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:([^:\s]+\.test):(\S+)\s+(\S.*)$} $line -> file case reason]} {
        dict set misses $file:$case [string trim $reason]
    }
}
close $channel

set passed 0
set failed 0
set listed 0
set seen {}

# the files named on the command line, or every file
set paths [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {[llength $argv]} {
    set named {}
    foreach name $argv {
        set path [file join $root tests $name]
        if {$path ni $paths} {
            puts "ERROR $name: no such test file"
            puts "0 passed, 1 failed"
            exit 1
        }
        lappend named $path
    }
    set paths $named
}
set files [lmap path $paths {file tail $path}]

# Every file runs in its own tclsh, so a file that exits or breaks its
# interpreter cannot take the others down. tcltest reports each case by name.
foreach path $paths {
    set file [file tail $path]
    set status [catch {exec [info nameofexecutable] $path -verbose ps 2>@1} output]
    set results {}
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> case]} {
            lappend results $case pass
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> case]} {
            lappend results $case skip
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> case]} {
            lappend results $case fail
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $line -> total]} {
        } elseif {$line ne "" && ![string match "child process exited*" $line]} {
            puts $line
        }
    }

    foreach {case result} $results {
        set key $file:$case
        lappend seen $key
        if {$result eq "pass"} {
            if {[dict exists $misses $key]} {
                puts "UNEXPECTED PASS $key"
                incr failed
            } else {
                incr passed
            }
        } elseif {$result eq "fail" && [dict exists $misses $key]} {
            puts "MISS $key [dict get $misses $key]"
            incr listed
        } else {
            # a skipped case did not run, so it counts as a failure
            puts "[string toupper $result] $key"
            incr failed
        }
    }

    if {$status || $total eq "" || $total != [llength $results] / 2} {
        puts "ERROR $file: the file did not run to the end"
        incr failed
    }
}

dict for {key reason} $misses {
    if {(![llength $argv] || [lindex [split $key :] 0] in $files) && $key ni $seen} {
        puts "STALE MISS $key: no such case ran"
        incr failed
    }
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
