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

# wiring resistance up to the HBT terminals

proc wired_netlist {{taps gain_cell.taps} {resist gain_cell.resist} {wires gain_cell.wires}} {
    hoads::extract::netlist gain_cell [case gain_cell.schematic.spice] [case gain_cell.magic.spice] \
        [case gain_cell.record] [case $taps] [case $resist] [case $wires]
}

test wired-terminals {every HBT terminal sits on its own network node, the substrate on its net} -body {
    element_lines [wired_netlist] XQ
} -result {{XQ1 XQ1_C XQ1_B XQ1_E vss npn13G2 Nx=4 le=0.9u we=0.07u} {XQ2 XQ2_C XQ2_B XQ2_E vss npn13G2 Nx=4 le=0.9u we=0.07u}}

test wired-resistors {every resistor of the network is written} -body {
    lmap line [element_lines [wired_netlist] Rw] {lrange $line 1 3}
} -result {{XQ2_B casc 3.87017} {XQ1_B in 0.115223} {XQ2_C out 0.102261} {XQ2_E mid 0.0617837} {XQ1_C mid_tap 0.104897} {XQ1_C XQ2_E 0.265156} {XQ1_E vss 0.496592}}

test wired-wrong-net {a terminal point on another net than the record's is an error} -body {
    wired_netlist gain_cell.taps gain_cell.resist wrong_net.wires
} -returnCodes error -match glob -result {*terminal XQ1_E of XQ1 lies on net in, not on vss*}

test wired-garbled-resistor {a resistor value that is no number is an error} -body {
    wired_netlist gain_cell.taps garbled.resist
} -returnCodes error -match glob -result {*resistor not understood*}

test wired-empty-network {a network without resistors is an error} -body {
    wired_netlist gain_cell.taps empty.resist
} -returnCodes error -match glob -result {*holds no resistor*}

test wired-floating-capacitor {a capacitor on a net with no network node is an error} -body {
    wired_netlist gain_cell.taps no_mid_node.resist
} -returnCodes error -match glob -result {*capacitor node mid of gain_cell is no node*}

test wired-lost-net {a capacitor on a net with no node anywhere in the network is an error} -body {
    hoads::extract::netlist gain_cell [case gain_cell.schematic.spice] [case lost_net.magic.spice] \
        [case gain_cell.record] [case gain_cell.taps] [case gain_cell.resist] [case gain_cell.wires]
} -returnCodes error -match glob -result {*capacitor node lost of gain_cell is no node*}

test wired-named-net {a capacitor on a net name missing from the network moves to the net's own port node} -body {
    lsearch -all -inline -regexp [split [wired_netlist gain_cell.taps no_mid_node.resist] \n] {^C\d+ mid_tap }
} -match glob -result {{C* mid_tap *}*}

test wired-missing-terminal {an HBT without a point for each terminal is an error} -body {
    wired_netlist no_terminal.taps
} -returnCodes error -match glob -result {*XQ2 has no terminal point for B*}

test wired-garbled-terminal {a terminal point without its coordinates is an error} -body {
    wired_netlist garbled.taps
} -returnCodes error -match glob -result {*terminal point not understood*}

test wired-device-label {a node named by a PCell's text, which SPICE cannot read, is an error} -body {
    wired_netlist gain_cell.taps device_label.resist
} -returnCodes error -match glob -result {*node name that SPICE cannot read*qQ1.Ae=1*}

test wired-missing-network {a missing network file is an error} -body {
    wired_netlist gain_cell.taps no_such.resist
} -returnCodes error -match glob -result {*cannot read*}

# resistors and capacitors from the record, their terminals on the network

proc term_netlist {{magic term.magic.spice} {wires term.wires} {record term.record}} {
    hoads::extract::netlist term [case term.schematic.spice] [case $magic] [case $record] \
        [case term.taps] [case term.resist] [case $wires]
}

test term-devices {an rppd and a cap_cmim are written from the record with their terminals on the network} -body {
    set text [term_netlist]
    list [element_lines $text XR1] [element_lines $text XC1] [llength [element_lines $text Rw]]
} -result {{{XR1 XR1_A XR1_B vss rppd w=2u l=10u b=0}} {{XC1 XC1_A XC1_B cap_cmim w=10u l=10u}} 4}

# the body of XR1 runs from x = 0 to 2 um and y = 0 to 10 um, with 0.01 um of tolerance; magic's
# node a_n1_0# lies at x = -0.005 um and a_n4_0# at x = -0.02 um
test term-body-dropped {a capacitor on a node just inside a resistor body is left to the kit model} -body {
    set text [term_netlist]
    list [lsearch -all -inline -glob [split $text \n] {*a_n1_0#*}] [lindex [split $text \n] 1]
} -result {{} {* 2e-15 F of magic's capacitance on resistor bodies left to the kit's model}}

test term-body-flipped {a resistor flipped upside down by its parent still has its body found} -body {
    set text [hoads::extract::netlist term [case term.schematic.spice] [case term.magic.spice] [case term.record] \
        [case term_flipped.taps] [case term.resist] [case term.wires]]
    lindex [split $text \n] 1
} -result {* 2e-15 F of magic's capacitance on resistor bodies left to the kit's model}

test term-body-outside {a capacitor on a node just outside every resistor body stays an error} -body {
    term_netlist term_outside.magic.spice
} -returnCodes error -match glob -result {*capacitor node a_n4_0# of term is no node of the resistance network*}

test term-substrate {a capacitor to magic's substrate of a cell without a tie is kept off the network} -body {
    element_lines [term_netlist term_substrate.magic.spice] {C* a sub}
} -result {{C2 a sub 4e-15}}

test term-not-substrate {a capacitor to another node off the network stays an error} -body {
    term_netlist term_not_substrate.magic.spice
} -returnCodes error -match glob -result {*capacitor node subs of term is no node*}

test term-count {magic and the record must agree on the number of each kind} -body {
    term_netlist term_two_rppd.magic.spice
} -returnCodes error -match glob -result {*magic finds 2 rppd in term and the record holds 1*}

test term-wrong-net {a resistor head on another net than the record's is an error} -body {
    term_netlist term.magic.spice term_wrong_net.wires
} -returnCodes error -match glob -result {*terminal XR1_B of XR1 lies on net a, not on b*}

test term-no-scale {a body test without magic's scale is an error} -body {
    term_netlist term.magic.spice term_no_scale.wires
} -returnCodes error -match glob -result {*has no scale line*}

test term-garbled-scale {a scale that is no number is an error} -body {
    term_netlist term.magic.spice term_garbled_scale.wires
} -returnCodes error -match glob -result {*scale not understood*}

test record-mos {a MOS record line keeps its four nodes and sizes} -body {
    set device [lindex [hoads::extract::record [case mos.record]] 0]
    list [dict get $device nodes] [dict get $device params]
} -result {{d g s vdd} {w 2u l 2u ng 1}}

test record-mos-no-fingers {a MOS record line without its finger count is an error} -body {
    hoads::extract::record [case mos_no_ng.record]
} -returnCodes error -match glob -result {*sg13_lv_pmos has no ng*}

test record-wired {a record with resistors needs terminal points, one with spirals only does not} -body {
    list [hoads::extract::wired [case term.record]] [hoads::extract::wired [case spiral_full.record]]
} -result {1 0}

# net names resolved from magic's equiv lines
# Each resolution runs in a child interpreter under a command count, so a resolver that loops
# fails the case instead of hanging the suite.
proc limited {script} {
    global root
    set child [interp create]
    try {
        $child eval [list source [file join $root lib hoads extract.tcl]]
        interp limit $child command -value [expr {[$child eval info cmdcount] + 20000}]
        $child eval $script
    } finally {
        interp delete $child
    }
}

proc resolved {wires names} {
    limited [list apply {{resist wires names} {
        lassign [hoads::extract::network $resist $wires] nodes resistors joined
        lmap name $names {hoads::extract::net_of $joined $name}
    }} [case gain_cell.resist] [case $wires] $names]
}

test equiv-self {an equiv line that names its own net resolves to that net} -body {
    resolved self.wires {vss XQ1_E}
} -result {vss vss}

test equiv-cycle {two nets that name each other resolve to one net, whichever is asked} -body {
    set names [resolved cycle.wires {mid mid_tap XQ1_C}]
    llength [lsort -unique $names]
} -result 1

test equiv-loop-refused {a table of names that loops is refused, never followed for ever} -body {
    limited {hoads::extract::net_of {mid mid_tap mid_tap mid} mid}
} -returnCodes error -match glob -result {*net names loop*}

test equiv-shared-alias {a name joined to two nets joins all three} -body {
    set names [resolved shared_alias.wires {mid mid_tap XQ1_C}]
    llength [lsort -unique $names]
} -result 1

# second review case 4 on the built gain cell
set gain_built [file join $root build extract gain_cell.spice]

proc built_text {} {
    global gain_built
    if {![file exists $gain_built]} {
        error "$gain_built is missing: run make extract first"
    }
    set channel [open $gain_built]
    set text [read $channel]
    close $channel
    return $text
}

# resistance of the built wiring from a port to a device terminal, by a 1 A source
proc terminal_ohms {name terminal port} {
    set resistors [join [element_lines [built_text] Rw] \n]
    set output [run_deck $name [format {* resistance from port %s to %s
%s
Iforce 0 %s dc 1
Rground %s 0 1e-9
.control
op
echo "ohms = $&v(%s)" > @OUTPUT@
.endc
.end} $port $terminal $resistors $terminal $port $terminal]]
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {![regexp {ohms = (\S+)} $text -> ohms] || ![string is double -strict $ohms]} {
        error "no resistance in $output"
    }
    return $ohms
}

# the gain cell's geometry at its emitter count, as layout/gain_cell.tcl and the PCell draw it:
# the device's right edge at 1.85 (Nx - 1) + 0.925 um, its emitter pin from -0.745 um to 0.18 um
# short of that edge and its base pin from -0.975 um to 0.05 um beyond it
proc gain_geometry {} {
    global root
    set channel [open [file join $root build sizes.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set nx (\d+)$} $text -> nx]} {
        error "build/sizes.tcl sets no nx"
    }
    set right [expr {1.85 * ($nx - 1) + 0.925}]
    dict create nx $nx right $right emitter [expr {(-0.745 + $right - 0.18) / 2.0}] \
        base [expr {(-0.975 + $right + 0.05) / 2.0}]
}

# Metal2 at 88 mohm/sq from the vss port edge at x = -6.0 um to the emitter point, 1.555 um wide
test built-emitter-resistance {the built gain cell holds its emitter wire within 10 % of the hand figure} -body {
    set ohms [terminal_ohms emitter_ohms XQ1_E vss]
    set hand [expr {0.088 * ([dict get [gain_geometry] emitter] + 6.0) / 1.555}]
    puts [format "XQ1 emitter wire: %.4f ohm extracted, %.4f ohm by hand" $ohms $hand]
    expr {abs($ohms / $hand - 1.0) <= 0.1}
} -result 1

# Metal1 at 110 mohm/sq from the base point of XQ2 to the casc pin 4.4 um beyond the device's
# right edge, along a plate 2.28 um wide (y = 5.2 to 7.48 um)
test built-cascode-base-resistance {the cascode base of the built gain cell is fed through under 1 ohm} -body {
    set ohms [terminal_ohms base_ohms XQ2_B casc]
    set geometry [gain_geometry]
    set hand [expr {0.110 * ([dict get $geometry right] + 4.4 - [dict get $geometry base]) / 2.28}]
    puts [format "XQ2 cascode base wire: %.4f ohm extracted, %.4f ohm by hand" $ohms $hand]
    list [expr {abs($ohms / $hand - 1.0) <= 0.1}] [expr {$ohms < 1.0}]
} -result {1 1}

# The drop is held between a tenth of a decibel and the bound 20 log(1 + gm R) of an ideal
# device with the whole wire in its emitter, gm from the simulated collector current.
test built-emitter-gain {the gain of the built gain cell shows its emitter wire} -body {
    global env
    set text [built_text]
    set shorted [regsub -all -line {^(Rw\d+ \S+ \S+) \S+$} $text {\1 1e-6}]
    set shorted [string map {".subckt gain_cell " ".subckt gain_shorted " ".ends gain_cell" ".ends gain_shorted"} $shorted]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]
    set output [run_deck emitter_gain [format {* gain cell transconductance with and without its wiring resistance
.lib %s hbt_typ
%s
%s
Vsignal signal 0 dc 0 ac 1
Ibase_w 0 in_w dc 9.5u
Cin_w signal in_w 1
Vcasc_w casc_w 0 1.2
Vout_w out_w 0 2.0
Xwired in_w out_w casc_w 0 gain_cell
Ibase_s 0 in_s dc 9.5u
Cin_s signal in_s 1
Vcasc_s casc_s 0 1.2
Vout_s out_s 0 2.0
Xshorted in_s out_s casc_s 0 gain_shorted
.control
op
let current = -i(Vout_w)
let emitter = v(xwired.XQ1_E)
echo "current = $&current" > @OUTPUT@
echo "emitter = $&emitter" >> @OUTPUT@
ac lin 1 1e9 1e9
let drop = db(mag(i(Vout_s)) / mag(i(Vout_w)))
echo "drop = $&drop" >> @OUTPUT@
.endc
.end} $models $text $shorted]]
    set channel [open $output]
    set values [read $channel]
    close $channel
    foreach name {current emitter drop} {
        if {![regexp "$name = (\\S+)" $values -> value] || ![string is double -strict $value]} {
            error "no $name in $output"
        }
        set $name $value
    }
    set ohms [expr {$emitter / $current}]
    set bound [expr {20.0 * log10(1.0 + $current / 0.025852 * $ohms)}]
    puts [format "gain cell at %.2f mA: %.3f dB lost to wiring, %.3f dB bound for %.3f ohm" \
        [expr {$current * 1e3}] $drop $bound $ohms]
    list [expr {$drop >= 0.1}] [expr {$drop <= $bound}]
} -result {1 1}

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

test extract-built-noise {built extraction of the spiral keeps the substrate noise within the noise bound} -body {
    global noise_bound
    set result {}
    foreach temperature {27 125} {
        set decibels [noise_difference [output_noise schematic [schematic_form] $temperature] \
            [output_noise built [built_form] $temperature]]
        puts [format "spiral_full output noise at %s C: %.4f dB apart at most" $temperature $decibels]
        lappend result [expr {$decibels <= $noise_bound}]
    }
    return $result
} -result {1 1}

cleanupTests
