package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests views]
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads files.tcl]
source [file join $root lib hoads spiral.tcl]
source [file join $root lib hoads views.tcl]

# a scratch project root holding only the given sizes file
proc views_from {case} {
    global root rundir
    set scratch [file join $rundir $case]
    file delete -force $scratch
    file mkdir [file join $scratch layout]
    if {$case ne "missing"} {
        file copy [file join $root tests cases views $case.tcl] [file join $scratch layout sizes.tcl]
    }
    hoads::views::write_all $scratch
    return $scratch
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test views-emitters {the gain cell schematic takes its emitter count from the sizes} -body {
    set scratch [views_from sizes]
    regexp -all {Nx=3\n} [contents [file join $scratch build views gain_cell.sch]]
} -result 2

test views-spiral {the spiral schematic and the sizes for the layout carry one geometry} -body {
    set scratch [views_from sizes]
    set sizes [contents [file join $scratch build sizes.tcl]]
    set schematic [contents [file join $scratch build views spiral_full.sch]]
    list [regexp {set spiral_full \{5.0 2.1 84.87 3\}} $sizes] \
        [regexp {w=5.0u\ns=2.1u\nd=84.87u\nnr_r=3\n} $schematic]
} -result {1 1}

test views-one-emitter {one emitter is a legal size for both devices} -body {
    set scratch [views_from one_emitter]
    regexp -all {Nx=1\n} [contents [file join $scratch build views gain_cell.sch]]
} -result 2

test views-zero-emitters {no emitter at all is an error} -body {
    views_from zero_emitters
} -returnCodes error -match glob -result {*nx "0" is not a positive whole number}

test views-missing {a missing sizes file is an error} -body {
    views_from missing
} -returnCodes error -match glob -result {cannot read*}

test views-no-emitters {a sizes file without nx is an error} -body {
    views_from no_nx
} -returnCodes error -match glob -result {*sets no nx}

test views-garbled-emitters {an emitter count that is no whole number is an error} -body {
    views_from garbled_nx
} -returnCodes error -match glob -result {*nx "four" is not a positive whole number}

test views-garbled-target {a target inductance with a unit is an error} -body {
    views_from garbled_henry
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
