package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests extract]
file mkdir $rundir
configure {*}$argv

source [file join $root lib hoads spiral.tcl]
source [file join $root lib hoads extract.tcl]
source [file join $root tests ngspice.tcl]

set library [file join $root models spiral.lib]
set cases [file join $root tests cases extract]
set env(OMP_NUM_THREADS) 1

proc case {name} {
    global cases
    file join $cases $name
}

proc gain_netlist {{magic gain_cell.magic.spice} {record gain_cell.record} {schematic gain_cell.schematic.spice}} {
    hoads::extract::netlist gain_cell [case $schematic] [case $magic] [case $record]
}

proc element_lines {text prefix} {
    lsearch -all -inline -glob [split $text \n] $prefix*
}

# netlist writing

test extract-gain-devices {both HBTs come from the record and magic's lines are dropped} -body {
    set text [gain_netlist]
    list [element_lines $text XQ] [llength [element_lines $text X]] [string match *npn13g2* $text]
} -result {{{XQ1 mid in vss vss npn13G2 Nx=4 le=0.9u we=0.07u} {XQ2 out casc mid vss npn13G2 Nx=4 le=0.9u we=0.07u}} 2 0}

test extract-gain-capacitance {every capacitor of magic is kept, in farads} -body {
    set total 0.0
    foreach line [element_lines [gain_netlist] C] {
        set total [expr {$total + [lindex $line 3]}]
    }
    expr {abs($total - 9.6863e-15) < 1e-20}
} -result 1

test extract-gain-ports {the .subckt line has the schematic's port order} -body {
    lindex [split [gain_netlist] \n] 1
} -result {.subckt gain_cell in out casc vss}

test extract-spiral-line {the spiral is written with its shunt switched off} -body {
    set text [hoads::extract::netlist spiral_full [case spiral_full.schematic.spice] \
        [case spiral_full.magic.spice] [case spiral_full.record]]
    element_lines $text XL1
} -result {{XL1 LA LB sub inductor2 w=5.0u s=2.1u d=84.87u nr_r=3 shunt=0}}

# the oxide capacitance must reach the substrate through the substrate branch
test extract-spiral-shunt {each end goes through an inner node to sub with the model's values} -body {
    set text [hoads::extract::netlist spiral_full [case spiral_full.schematic.spice] \
        [case spiral_full.magic.spice] [case spiral_full.record]]
    set shunt [hoads::spiral::shunt 5.0 2.1 84.87 3]
    set result {}
    foreach end {LA LB} {
        set oxide [lsearch -inline -glob [split $text \n] "CXL1_${end}_sub_ox *"]
        set resistor [lsearch -inline -glob [split $text \n] "RXL1_${end}_sub *"]
        set substrate [lsearch -inline -glob [split $text \n] "CXL1_${end}_sub *"]
        lappend result [lrange $oxide 1 2] [lrange $resistor 1 2] [lrange $substrate 1 2] \
            [expr {abs([lindex $oxide 3] / [dict get $shunt oxide] - 1.0) < 1e-5}] \
            [expr {abs([lindex $resistor 3] / [dict get $shunt substrate_r] - 1.0) < 1e-5}] \
            [expr {abs([lindex $substrate 3] / [dict get $shunt substrate_c] - 1.0) < 1e-5}]
    }
    return $result
} -result {{LA XL1_LA_sub} {XL1_LA_sub sub} {XL1_LA_sub sub} 1 1 1 {LB XL1_LB_sub} {XL1_LB_sub sub} {XL1_LB_sub sub} 1 1 1}

# broken inputs

test extract-missing-magic {a missing magic netlist is an error} -body {
    gain_netlist no_such.magic.spice
} -returnCodes error -match glob -result {*cannot read*}

test extract-empty-magic {an empty magic netlist is an error} -body {
    gain_netlist empty.magic.spice
} -returnCodes error -match glob -result {*no complete .subckt*}

test extract-no-ends {a netlist cut off before .ends is an error} -body {
    gain_netlist no_ends.magic.spice
} -returnCodes error -match glob -result {*no complete .subckt*}

test extract-garbled-value {a capacitor value that is no number is an error} -body {
    gain_netlist garbled_value.magic.spice
} -returnCodes error -match glob -result {*capacitor line not understood*}

test extract-unknown-line {an element that an extraction never writes is an error} -body {
    gain_netlist source_line.magic.spice
} -returnCodes error -match glob -result {*line not understood: V5*}

test extract-device-count {magic and the record must agree on the number of HBTs} -body {
    gain_netlist one_npn.magic.spice
} -returnCodes error -match glob -result {*magic finds 1 npn13G2 in gain_cell and the record holds 2*}

test extract-foreign-net {a record net with no metal in the layout is an error} -body {
    gain_netlist gain_cell.magic.spice foreign_net.record
} -returnCodes error -match glob -result {*record net cascode of XQ2*}

test extract-garbled-record {a record line without its parameters is an error} -body {
    gain_netlist gain_cell.magic.spice garbled_param.record
} -returnCodes error -match glob -result {*model Nx4 is not one that the record carries*}

test extract-missing-record {a missing record is an error} -body {
    gain_netlist gain_cell.magic.spice no_such.record
} -returnCodes error -match glob -result {*cannot read*}

test extract-missing-port {a schematic port that the layout lacks is an error} -body {
    gain_netlist gain_cell.magic.spice gain_cell.record extra_port.schematic.spice
} -returnCodes error -match glob -result {*port vcc of the schematic*}

# worst differences, with the worst point first and last
test worst-noise-first {the largest noise difference is found at the first point} -body {
    format %.3f [noise_difference {{1e9 2.0} {2e9 1.0}} {{1e9 1.0} {2e9 1.0}}]
} -result 6.021

test worst-noise-last {the largest noise difference is found at the last point, either sign} -body {
    format %.3f [noise_difference {{1e9 1.0} {2e9 1.0}} {{1e9 1.0} {2e9 2.0}}]
} -result 6.021

test worst-sparameter-first {the largest S-parameter difference is found at the first point} -body {
    lassign [sparameter_difference {{1e9 0.5 0 1 0 0 1 1 0} {2e9 1 0 1 0 0 1 1 0}} \
        {{1e9 1 0 1 0 0 1 1 0} {2e9 1 0 1 0 0 1 1 0}}] decibels degrees
    list [format %.3f $decibels] [format %.1f $degrees]
} -result {6.021 0.0}

test worst-sparameter-last {the largest S-parameter phase difference is found at the last point} -body {
    lassign [sparameter_difference {{1e9 1 0 1 0 0 1 1 0} {2e9 1 0 1 0 0 1 1 0}} \
        {{1e9 1 0 1 0 0 1 1 0} {2e9 1 0 0 1 0 1 1 0}}] decibels degrees
    list [format %.3f $decibels] [format %.1f $degrees]
} -result {0.000 90.0}

# the built spiral cell against its schematic form

set built [file join $root build extract spiral_full.spice]

proc built_form {} {
    global built
    if {![file exists $built]} {
        error "$built is missing: run make extract first"
    }
    return ".include $built\nX1 p1 p2 0 spiral_full"
}

proc schematic_form {} {
    global root
    set channel [open [file join $root build netlists spiral_full.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^XL1 LA LB sub inductor2 (.*) m=1$} $text -> parameters]} {
        error "no inductor2 line in the spiral schematic netlist"
    }
    return "X1 p1 p2 0 inductor2 $parameters shunt=1"
}

test extract-built-sparameters {built extraction of the spiral matches its schematic form within 0.1 dB and 1 degree} -body {
    lassign [sparameter_difference [sparameters schematic [schematic_form]] [sparameters built [built_form]]] decibels degrees
    puts [format "spiral_full built extraction against schematic: %.4f dB, %.3f degrees at most" $decibels $degrees]
    list [expr {$decibels <= 0.1}] [expr {$degrees <= 1.0}]
} -result {1 1}

test extract-built-noise {built extraction of the spiral keeps the substrate noise within 0.1 dB} -body {
    set result {}
    foreach temperature {27 125} {
        set decibels [noise_difference [output_noise schematic [schematic_form] $temperature] \
            [output_noise built [built_form] $temperature]]
        puts [format "spiral_full output noise at %s C: %.4f dB apart at most" $temperature $decibels]
        lappend result [expr {$decibels <= 0.1}]
    }
    return $result
} -result {1 1}

cleanupTests
