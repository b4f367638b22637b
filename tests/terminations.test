package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests terminations]
file mkdir $rundir
configure {*}$argv

foreach library {files spiral spec equations netlist simulate measure size} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set env(OMP_NUM_THREADS) 1

# the sizes that layout/gate_termination.tcl and layout/drain_termination.tcl draw
set sizes_path [file join $root build size sizes.tcl]
if {![file exists $sizes_path]} {
    error "$sizes_path is missing: run hoads size first"
}
source $sizes_path

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# rppd by hand: 260 ohm/sq over l / (w + 0.006 um), and 35 ohm um at each of the two heads
proc rppd_hand {width length} {
    expr {260.0 * $length / ($width + 0.006) + 2.0 * 35.0 / $width}
}

test rg1-hand {Rg1 as drawn within 1 % of its sized value by hand and of the kit model} -body {
    lassign [hoads::netlist::rppd_size [dict get $sizes rg1] [dict get $sizes resistor_width]] width length
    set hand [rppd_hand $width $length]
    set model [hoads::size::rppd_resistance $kit [file join $rundir rg1] [dict get $sizes rg1] \
        [dict get $sizes resistor_width] typ 27]
    puts [format "Rg1: %s ohm sized, w %s um l %s um, %.2f ohm by hand, %.2f ohm in the model" \
        [dict get $sizes rg1] $width $length $hand $model]
    list [within $hand [dict get $sizes rg1] 0.01] [within $model $hand 0.01]
} -result {1 1}

test rg2-hand {Rg2 as drawn within 1 % of its sized value by hand and of the kit model} -body {
    lassign [hoads::netlist::rppd_size [dict get $sizes rg2] [dict get $sizes resistor_width]] width length
    set hand [rppd_hand $width $length]
    set model [hoads::size::rppd_resistance $kit [file join $rundir rg2] [dict get $sizes rg2] \
        [dict get $sizes resistor_width] typ 27]
    puts [format "Rg2: %s ohm sized, w %s um l %s um, %.2f ohm by hand, %.2f ohm in the model" \
        [dict get $sizes rg2] $width $length $hand $model]
    list [within $hand [dict get $sizes rg2] 0.01] [within $model $hand 0.01]
} -result {1 1}

test rd-hand {Rd and the supply damping as drawn within 1 % of their sized values by hand and of the kit model} -body {
    set result {}
    foreach name {rd supply_damping} {
        lassign [hoads::netlist::rppd_size [dict get $sizes $name] [dict get $sizes resistor_width]] width length
        set hand [rppd_hand $width $length]
        set model [hoads::size::rppd_resistance $kit [file join $rundir $name] [dict get $sizes $name] \
            [dict get $sizes resistor_width] typ 27]
        puts [format "%s: %.3f ohm sized, w %s um l %s um, %.3f ohm by hand, %.3f ohm in the model" \
            $name [dict get $sizes $name] $width $length $hand $model]
        lappend result [within $hand [dict get $sizes $name] 0.01] [within $model $hand 0.01]
    }
    return $result
} -result {1 1 1 1}

# cap_cmim by hand: 1.5 fF/um^2 over the area and 0.04 fF/um over the perimeter
test ct-hand {one unit of the decoupling after Rg2 by hand and in the kit model at 100 MHz, within 0.5 %} -body {
    lassign [hoads::netlist::mim [dict get $sizes termination_decouple]] side units
    set hand [expr {(1.5 * $side * $side + 0.04 * 4.0 * $side) * 1e-15}]
    set models [file join $kit libs.tech ngspice models]
    set folder [file join $rundir ct]
    hoads::size::deck_folder $folder [join [list \
        "* one cap_cmim unit" ".lib [file join $models cornerCAP.lib] cap_typ" \
        "V1 a 0 dc 0 ac 1" "X1 a 0 cap_cmim w=${side}u l=${side}u" ".control" "ac lin 1 100meg 100meg" \
        "let farads = imag(-i(V1)) / (2 * pi * 100e6)" "echo \"farads = \$&farads\" > cap.txt" ".endc" ".end" ""] \n]
    hoads::size::simulate $kit [list $folder]
    set model [dict get [hoads::measure::values [file join $folder cap.txt] farads] farads]
    puts [format "Ct: %d units of %s um, %.4f pF a unit by hand, %.4f pF in the model, %.3f pF sized in all" \
        $units $side [expr {$hand * 1e12}] [expr {$model * 1e12}] [expr {[dict get $sizes termination_decouple] * 1e12}]]
    list [within $model $hand 0.005] [within [expr {$units * $hand}] [dict get $sizes termination_decouple] 0.01]
} -result {1 1}

# Lg1: the modified Wheeler figure of the geometry, the current sheet within 10 %, and the
# model's inductance at 100 MHz within 1 %
test lg1-hand {Lg1 by Wheeler, current sheet and the spiral model} -body {
    lassign [dict get $sizes lg1] w s d turns
    set wheeler [hoads::spiral::wheeler $w $s $d $turns]
    set sheet [hoads::spiral::current_sheet $w $s $d $turns]
    set folder [file join $rundir lg1]
    hoads::size::deck_folder $folder [join [list \
        "* Lg1 at 100 MHz" ".include [file join $root models spiral.lib]" \
        "I1 0 p1 dc 0 ac 1" "X1 p1 0 0 inductor2 w=${w}u s=${s}u d=${d}u nr_r=$turns shunt=0" ".control" \
        "ac lin 1 100meg 100meg" "let henry = imag(v(p1)) / (2 * pi * 100e6)" \
        "echo \"henry = \$&henry\" > lg1.txt" ".endc" ".end" ""] \n]
    hoads::size::simulate $kit [list $folder]
    set model [dict get [hoads::measure::values [file join $folder lg1.txt] henry] henry]
    puts [format "Lg1: w %s um s %s um d %s um %d turns, Wheeler %.4f nH, current sheet %.4f nH, model %.4f nH" \
        $w $s $d $turns [expr {$wheeler * 1e9}] [expr {$sheet * 1e9}] [expr {$model * 1e9}]]
    list [within $sheet $wheeler 0.10] [within $model $wheeler 0.01]
} -result {1 1}

cleanupTests
