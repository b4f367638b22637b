package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests wiring]
file mkdir $rundir
configure {*}$argv

foreach library {files spiral spec equations netlist simulate measure size} {
    source [file join $root lib hoads $library.tcl]
}
source [file join $root tests ngspice.tcl]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set env(OMP_NUM_THREADS) 1

set sizes_path [file join $root build size sizes.tcl]
if {![file exists $sizes_path]} {
    error "$sizes_path is missing: run hoads size first"
}
source $sizes_path

# Magic's sheet and via resistances (ihp-sg13g2-extract.tech, first style), ohm per square and per cut
set sheet {metal1 0.110 metal5 0.088 metal6 0.018}
set via_cut 9.0
set top_via_cut 2.2

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

proc built {cell} {
    global root
    set path [file join $root build extract $cell.spice]
    if {![file exists $path]} {
        error "$path is missing: run make extract first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wires {text} {
    join [lsearch -all -inline -regexp [split $text \n] {^Rw\d+ }] \n
}

# the same netlist with every wiring resistor at 1 uohm, as a subcircuit of another name
proc shorted {text cell} {
    set text [regsub -all -line {^(Rw\d+ \S+ \S+) \S+$} $text {\1 1e-6}]
    string map [list ".subckt $cell " ".subckt ${cell}_shorted " ".ends $cell" ".ends ${cell}_shorted"] $text
}

proc value {output name} {
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {![regexp "$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in $output"
    }
    return $value
}

# a deck with the kit's models, run in a folder of its own with the kit's .spiceinit
proc kit_deck {name text} {
    global kit rundir
    set folder [hoads::size::deck_folder [file join $rundir $name] [string map {@OUTPUT@ out.txt} $text]]
    hoads::size::simulate $kit [list $folder]
    file join $folder out.txt
}

# resistance of the built wiring from a port to a device terminal, by a 1 A source
proc terminal_ohms {cell terminal port} {
    set output [run_deck ${cell}_$terminal [format {* resistance from port %s to %s
%s
Iforce 0 %s dc 1
Rground %s 0 1e-9
.control
op
echo "ohms = $&v(%s)" > @OUTPUT@
.endc
.end} $port $terminal [wires [built $cell]] $terminal $port $terminal]]
    value $output ohms
}

# a Metal1 to TopMetal1 stack as layout/common.tcl sizes it for a head of width um
proc stack_ohms {width} {
    global via_cut top_via_cut
    set columns [expr {int(($width - 1.0) / 0.48) + 1}]
    set top_columns [expr {int(($width - 1.6) / 0.84)}]
    expr {4.0 * $via_cut / ($columns * 6) + $top_via_cut / ($top_columns * 3)}
}

# rppd: the lower head of Rg2, 0.28 um below its body, down 9.96 um wide Metal1 to the stack at
# y = -17.6 um, then TopMetal1 8 um wide to the lower edge of the ref pin at y = -30 um
test rppd-wire-hand {the wire from Rg2 to ref within 10 % of the hand figure} -body {
    lassign [hoads::netlist::rppd_size [dict get $sizes rg2] [dict get $sizes resistor_width]] width length
    set head [expr {-14.31 - $length - 0.28}]
    set hand [expr {[dict get $sheet metal1] * ($head + 17.6) / ($width - 0.04) + [stack_ohms $width] \
        + [dict get $sheet metal6] * (30.0 - 17.6) / 8.0}]
    set ohms [terminal_ohms gate_termination XRg2_A ref]
    puts [format "Rg2 to ref: %.4f ohm extracted, %.4f ohm by hand, of which %.4f ohm in the via stack" \
        $ohms $hand [stack_ohms $width]]
    within $ohms $hand 0.10
} -result 1

# cap_cmim: the first unit of Ct, from the middle of its top plate to its lower edge, then along
# the TopMetal1 strap to the ref pin's corner at x = 16 um; the strap is 8 um high where a unit's
# own feed joins it (10 um in from each side of the unit) and 4 um high between
test cmim-wire-hand {the wire from the first unit of Ct to ref within 10 % of the hand figure} -body {
    lassign [hoads::netlist::mim [dict get $sizes termination_decouple]] side units
    set pitch [expr {$side + 2.5}]
    set tm1 [dict get $sheet metal6]
    set middle [expr {-80.0 + $side / 2.0}]
    set first_end [expr {-80.0 + $side - 10.0}]
    set second_start [expr {-80.0 + $pitch + 10.0}]
    set hand [expr {$tm1 * 0.5 + $tm1 * ($first_end - $middle) / 8.0 + $tm1 * ($second_start - $first_end) / 4.0 \
        + $tm1 * (16.0 - $second_start) / 8.0}]
    set ohms [terminal_ohms gate_termination XCt_0_A ref]
    puts [format "Ct unit 0 to ref: %.4f ohm extracted, %.4f ohm by hand" $ohms $hand]
    within $ohms $hand 0.10
} -result 1

# DC resistance from line to ref through Lg1 and Rg2 with the kit models, built and with the wiring
# shorted; the difference must be the wiring of Rg2's two heads, within 15 %
test rppd-wire-moves {the built gate termination's DC resistance carries Rg2's wiring} -body {
    global models root
    set text [built gate_termination]
    set output [kit_deck termination_dc [format {* gate termination line to ref at DC
.lib %s res_typ
.lib %s cap_typ
.include %s
%s
%s
Xbuilt line_b ref_b 0 gate_termination
Xshort line_s ref_s 0 gate_termination_shorted
Ib 0 line_b dc 1m
Vb ref_b 0 0
Is 0 line_s dc 1m
Vs ref_s 0 0
.control
op
echo "built = $&v(line_b)" > @OUTPUT@
echo "short = $&v(line_s)" >> @OUTPUT@
.endc
.end} [file join $models cornerRES.lib] [file join $models cornerCAP.lib] [file join $root models spiral.lib] \
        $text [shorted $text gate_termination]]]
    set moved [expr {([value $output built] - [value $output short]) / 1e-3}]
    set heads [expr {[terminal_ohms gate_termination XRg2_A ref] + [terminal_ohms gate_termination XRg2_B tap]}]
    puts [format "gate termination at DC: %.4f ohm more with its wiring, %.4f ohm in the wires of Rg2's heads" \
        $moved $heads]
    within $moved $heads 0.15
} -result 1

# real part of the input impedance at ref with line and vss grounded, at 5 GHz where Ct is 1.2 ohm;
# the rise must lie between half the units' wiring in parallel and the worst unit's own
test cmim-wire-moves {the built gate termination's decoupling resistance carries its plate wiring} -body {
    global models root
    set text [built gate_termination]
    set output [kit_deck termination_ac [format {* gate termination impedance at ref
.lib %s res_typ
.lib %s cap_typ
.include %s
%s
%s
Xbuilt 0 ref_b 0 gate_termination
Xshort 0 ref_s 0 gate_termination_shorted
Ib 0 ref_b dc 0 ac 1
Is 0 ref_s dc 0 ac 1
.control
ac lin 1 5e9 5e9
let built = real(v(ref_b))
let short = real(v(ref_s))
echo "built = $&built" > @OUTPUT@
echo "short = $&short" >> @OUTPUT@
.endc
.end} [file join $models cornerRES.lib] [file join $models cornerCAP.lib] [file join $root models spiral.lib] \
        $text [shorted $text gate_termination]]]
    set moved [expr {[value $output built] - [value $output short]}]
    lassign [hoads::netlist::mim [dict get $sizes termination_decouple]] side units
    set conductance 0.0
    set worst 0.0
    for {set unit 0} {$unit < $units} {incr unit} {
        set ohms [expr {[terminal_ohms gate_termination XCt_${unit}_A ref] + [terminal_ohms gate_termination XCt_${unit}_B vss]}]
        set conductance [expr {$conductance + 1.0 / $ohms}]
        set worst [expr {max($worst, $ohms)}]
    }
    set parallel [expr {1.0 / $conductance}]
    puts [format "Ct at 5 GHz: %.4f ohm more with its wiring, units' wiring %.4f ohm in parallel, %.4f ohm at worst" \
        $moved $parallel $worst]
    list [expr {$moved >= 0.5 * $parallel}] [expr {$moved <= $worst}]
} -result {1 1}

# MOS: two neighbouring units of M3, each source strip 0.16 um wide from the middle of the
# diffusion up to its top, a 0.4 um strip up 5 um to the vcc track and a 0.28 by 0.8 um Via1,
# which holds two cuts of 0.19 um at 0.22 um; the 2 um Metal2 track joins them over one pitch
test mos-wire-hand {the source wiring between two units of M3 within 10 % of the hand figure} -body {
    set width [string trimright [dict get $sizes bias pmos_w] u]
    set length [string trimright [dict get $sizes bias pmos_l] u]
    set strip [expr {[dict get $sheet metal1] * ($width / 2.0 / 0.16 + 5.0 / 0.4) + $via_cut / 2.0}]
    set hand [expr {2.0 * $strip + [dict get $sheet metal5] * ($length + 2.0) / 2.0}]
    set ohms [terminal_ohms bias XM3_1_S XM3_2_S]
    puts [format "XM3_1 to XM3_2 source: %.4f ohm extracted, %.4f ohm by hand" $ohms $hand]
    within $ohms $hand 0.10
} -result 1

# the supply current of the built bias with its wiring and shorted, at the typical corner, 27 C
# and 2 V, with the line at 1.4 V and 40 uA drawn from ref as the base line draws it; the wiring
# in the mirror sources must lower the current, and by less than 5 %
test mos-wire-moves {the built bias current carries its mirror wiring} -body {
    global models
    set text [built bias]
    set output [kit_deck bias_dc [format {* bias with and without its wiring
.lib %s mos_tt
.lib %s hbt_typ
.lib %s res_typ
.lib %s cap_typ
%s
%s
Vcc_b vcc_b 0 2.0
Vline_b line_b 0 1.4
Iref_b ref_b 0 40u
Xbuilt vcc_b 0 ref_b line_b casc_b bias
Vcc_s vcc_s 0 2.0
Vline_s line_s 0 1.4
Iref_s ref_s 0 40u
Xshort vcc_s 0 ref_s line_s casc_s bias_shorted
.control
op
echo "built = $&i(Vcc_b)" > @OUTPUT@
echo "short = $&i(Vcc_s)" >> @OUTPUT@
echo "ref_built = $&v(ref_b)" >> @OUTPUT@
echo "ref_short = $&v(ref_s)" >> @OUTPUT@
.endc
.end} [file join $models cornerMOSlv.lib] [file join $models cornerHBT.lib] [file join $models cornerRES.lib] \
        [file join $models cornerCAP.lib] $text [shorted $text bias]]]
    set built [expr {-[value $output built]}]
    set short [expr {-[value $output short]}]
    set moved [expr {$short - $built}]
    set worst 0.0
    foreach unit {XM1_1 XM1_2 XM3_1 XM3_11} {
        set worst [expr {max($worst, [terminal_ohms bias ${unit}_S vcc])}]
    }
    puts [format "bias supply current: %.4f uA with its wiring, %.4f uA shorted; ref %.5f V and %.5f V; worst source wire %.3f ohm" \
        [expr {$built * 1e6}] [expr {$short * 1e6}] [value $output ref_built] [value $output ref_short] $worst]
    list [expr {$moved > 0}] [expr {$moved < $short * 0.05}]
} -result {1 1}

cleanupTests
