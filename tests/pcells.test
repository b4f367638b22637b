package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests pcells]
file delete -force $rundir
file mkdir [file join $rundir bin]
configure {*}$argv

# a stand-in for klayout: it notes its temporary folder and writes the GDS only when asked to
set fake [file join $rundir bin klayout]
set channel [open $fake w]
puts $channel {#!/bin/sh
for word in "$@"; do
    case "$word" in out=*) out="${word#out=}" ;; esac
done
echo "$TMPDIR" > "$FAKE_SEEN"
[ "$FAKE_EXIT" = 0 ] || exit "$FAKE_EXIT"
[ "$FAKE_WRITE" = 1 ] && echo gds > "$out"
exit 0}
close $channel
file attributes $fake -permissions 0755

# layout/common.tcl in a child interpreter in a folder of its own, with magic's gds command
# replaced by one that notes what it reads
proc run_pcells {name write exit_code {stale 0}} {
    global root rundir env
    set work [file join $rundir $name]
    file mkdir [file join $work build pcells]
    if {$stale} {
        set channel [open [file join $work build pcells cell.gds] w]
        puts $channel stale
        close $channel
    }
    set child [interp create]
    try {
        $child eval [list set env(PATH) [file join $rundir bin]:$env(PATH)]
        $child eval [list set env(FAKE_WRITE) $write]
        $child eval [list set env(FAKE_EXIT) $exit_code]
        $child eval [list set env(FAKE_SEEN) [file join $work seen]]
        $child eval {set read {}; proc gds {args} {global read; lappend read $args}}
        $child eval [list cd $work]
        $child eval [list source [file join $root layout common.tcl]]
        set status [catch {$child eval {pcells cell {unit cmim {w 10u l 10u}}}} message]
        set seen [string trim [read [set channel [open [file join $work seen]]]]]
        close $channel
        list $status $message [$child eval {set read}] $seen [file exists [file join $work build pcells cell.gds]]
    } finally {
        interp delete $child
    }
}

test pcells-written {a GDS that klayout writes is read, in a temporary folder of the cell's own} -body {
    lassign [run_pcells written 1 0] status message read seen exists
    list $status $read [string equal $seen [file join $rundir written build tmp cell]] [file isdirectory $seen]
} -result {0 {{readonly true} {read build/pcells/cell.gds}} 1 1}

test pcells-nothing-written {a run that writes no GDS is an error} -body {
    lassign [run_pcells silent 0 0] status message
    list $status $message
} -result {1 {pcells: klayout wrote no build/pcells/cell.gds}}

test pcells-stale {a GDS of an earlier build is deleted, never read in place of a new one} -body {
    lassign [run_pcells stale 0 0 1] status message read seen exists
    list $status $read $exists
} -result {1 {} 0}

test pcells-klayout-fails {a klayout run that exits with an error is an error} -body {
    lassign [run_pcells failing 1 1] status message read
    list $status $read
} -result {1 {}}

cleanupTests
