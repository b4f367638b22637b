package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

foreach library {files extract wiring} {
    source [file join $root lib hoads $library.tcl]
}
set cases [file join $root tests cases padding]
set nodes $hoads::wiring::nodes

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc femto {value} {
    format %.3f [expr {$value * 1e15}]
}

# capacitance of the line nodes
test padding-sum {every capacitor on a node counts once, to any net but a spiral's substrate node} -body {
    set sums [hoads::wiring::capacitance [file join $cases block.spice] $nodes]
    list [femto [dict get $sums b1]] [femto [dict get $sums b2]] [femto [dict get $sums d2]]
} -result {16.000 13.000 8.000}

test padding-missing-node {a line node without a capacitor is refused} -body {
    hoads::wiring::capacitance [file join $cases no_d1.spice] $nodes
} -returnCodes error -match glob -result {*no capacitor on the line node d1}

test padding-garbled-value {a capacitor whose value is not a number is refused} -body {
    hoads::wiring::capacitance [file join $cases garbled.spice] $nodes
} -returnCodes error -match glob -result {*:7: capacitor line not understood*}

test padding-short-line {a capacitor line with one net is refused} -body {
    hoads::wiring::capacitance [file join $cases short_line.spice] $nodes
} -returnCodes error -match glob -result {*:7: capacitor line not understood*}

test padding-negative {a negative capacitor is refused} -body {
    hoads::wiring::capacitance [file join $cases negative.spice] $nodes
} -returnCodes error -match glob -result {*capacitor C4 has a negative value}

test padding-other-cell {a netlist of another cell is refused} -body {
    hoads::wiring::capacitance [file join $cases other_cell.spice] $nodes
} -returnCodes error -match glob -result {*holds no subcircuit distributed_lna}

test padding-missing-file {a missing netlist is refused} -body {
    hoads::wiring::capacitance [file join $cases no_such.spice] $nodes
} -returnCodes error -match glob -result {*cannot read*}

# the file that the sizing reads
test padding-round-trip {the written file gives back every node's capacitance} -body {
    set sums [hoads::wiring::capacitance [file join $cases block.spice] $nodes]
    set path [file join $root build tests padding written.tcl]
    hoads::write_file $path [hoads::wiring::file_text $sums block.spice]
    set wiring [hoads::wiring::allowance $path]
    set values {}
    foreach node $nodes {
        lappend values [femto [dict get $wiring $node]]
    }
    set values
} -result {3.000 16.000 13.000 4.000 6.000 7.000 8.000 9.000}

test padding-inner-mean {the padding takes the mean of the two inner nodes of each line} -body {
    set wiring [hoads::wiring::allowance [file join $cases allowance.tcl]]
    list [femto [hoads::wiring::inner $wiring base]] [femto [hoads::wiring::inner $wiring collector]]
} -result {14.500 8.000}

test padding-allowance-missing-node {an allowance without an end node is refused} -body {
    hoads::wiring::allowance [file join $cases allowance_no_d3.tcl]
} -returnCodes error -match glob -result {*no capacitance in F for the line node d3}

test padding-allowance-garbled {an allowance with a word for a value is refused} -body {
    hoads::wiring::allowance [file join $cases allowance_garbled.tcl]
} -returnCodes error -match glob -result {*no capacitance in F for the line node b1}

test padding-allowance-unset {a file that does not set wiring is refused} -body {
    hoads::wiring::allowance [file join $cases allowance_unset.tcl]
} -returnCodes error -match glob -result {*does not set wiring*}

test padding-allowance-missing-file {a missing allowance is refused} -body {
    hoads::wiring::allowance [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {*cannot read*}

# the sizing's own netlist
test padding-annotate {every line node gets a capacitor before the end of the block} -body {
    set wiring [hoads::wiring::allowance [file join $cases allowance.tcl]]
    set text [hoads::wiring::annotate ".subckt distributed_lna in out vcc vss\nXCin in b0 cap_cmim w=52.33u l=52.33u m=1\n.ends distributed_lna\n" $wiring]
    lrange [split $text \n] 2 end
} -result {{Cwiring_b0 b0 vss 3e-15} {Cwiring_b1 b1 vss 1.6e-14} {Cwiring_b2 b2 vss 1.3e-14} {Cwiring_b3 b3 vss 4e-15} {Cwiring_d0 d0 vss 6e-15} {Cwiring_d1 d1 vss 7e-15} {Cwiring_d2 d2 vss 9e-15} {Cwiring_d3 d3 vss 9e-15} {.ends distributed_lna} {}}

test padding-annotate-no-end {a netlist without the end of the block is refused} -body {
    set wiring [hoads::wiring::allowance [file join $cases allowance.tcl]]
    hoads::wiring::annotate ".subckt distributed_lna in out vcc vss\n" $wiring
} -returnCodes error -match glob -result {*no end of distributed_lna}

# the built block
set extracted [file join $root build extract distributed_lna.spice]
test padding-committed {layout/wiring.tcl is what hoads wiring writes from the block's extraction now} -body {
    set sums [hoads::wiring::capacitance $extracted $nodes]
    string equal [hoads::wiring::file_text $sums build/extract/distributed_lna.spice] \
        [read_file [file join $root layout wiring.tcl]]
} -result 1

# Magic's own flat capacitance netlist of the block is a second extraction of the same wiring,
# written by ext2spice before the own network is built
test padding-against-magic {the wiring of b1 and d1 within 5 % of the sum in magic's flat netlist} -body {
    set sums [hoads::wiring::capacitance $extracted $nodes]
    set flat [dict create]
    foreach element [lindex [hoads::extract::magic_elements [file join $root build extract distributed_lna magic.spice] distributed_lna] 1] {
        lassign $element kind - pair - value
        foreach node $pair {
            if {$kind eq "C" && $node in {b1 d1}} {
                if {![dict exists $flat $node]} {
                    dict set flat $node 0.0
                }
                dict set flat $node [expr {[dict get $flat $node] + $value}]
            }
        }
    }
    set result {}
    foreach node {b1 d1} {
        puts [format "%s: %.2f fF here, %.2f fF in magic's flat netlist" $node \
            [expr {[dict get $sums $node] * 1e15}] [expr {[dict get $flat $node] * 1e15}]]
        lappend result [expr {abs([dict get $sums $node] / [dict get $flat $node] - 1.0) <= 0.05}]
    }
    set result
} -result {1 1}

cleanupTests
