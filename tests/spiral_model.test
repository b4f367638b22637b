package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# run folder first, so tcltest does not report it as left behind
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests spiral_model]
configure {*}$argv

source [file join $root lib hoads spiral.tcl]
source [file join $root tests ngspice.tcl]
namespace import ::hoads::spiral::*

set library [file join $root models spiral.lib]
set rundir [file join $root build tests spiral_model]
set cases [file join $root tests cases]
set env(OMP_NUM_THREADS) 1

set pi [expr {acos(-1)}]

proc instance {name a b geometry shunt} {
    dict with geometry {}
    format "%s %s %s 0 inductor2 w=%.2fu s=%.3fu d=%.2fu nr_r=%d shunt=%d" \
        $name $a $b $w $s $d $nr_r $shunt
}

proc shunt_branch {name node geometry} {
    dict with geometry {}
    format "%s %s 0 spiral_shunt w=%.2fu s=%.3fu d=%.2fu nr_r=%d" $name $node $w $s $d $nr_r
}

# half the oxide capacitance of the annulus with rim fringe, in farads
proc oxide_end {geometry} {
    dict with geometry {}
    set outer [outer_diameter $w $s $d $nr_r]
    set area [expr {2.0 * (sqrt(2.0) - 1.0) * ($outer * $outer - $d * $d)}]
    set rims [expr {8.0 * (sqrt(2.0) - 1.0) * ($outer + $d)}]
    expr {(3.233 * $area + 31.175 * $rims) / 2.0 * 1e-18}
}

# spiral forms
# schematic: the model with its own shunt branches
# extracted: shunt=0 and one spiral_shunt at each end, as an extractor writes it
# plain: shunt=0 and plain capacitors to substrate, the form a review rejected
proc spiral_form {form geometry} {
    switch -- $form {
        schematic {
            return [instance X1 p1 p2 $geometry 1]
        }
        extracted {
            return [join [list [instance X1 p1 p2 $geometry 0] \
                [shunt_branch XS1 p1 $geometry] [shunt_branch XS2 p2 $geometry]] \n]
        }
        plain {
            set cap [oxide_end $geometry]
            return [join [list [instance X1 p1 p2 $geometry 0] \
                "CS1 p1 0 $cap" "CS2 p2 0 $cap"] \n]
        }
    }
    error "unknown spiral form $form"
}

set geometry [solve 1.6e-9]
set hand [dict create w 5.0 s 2.1 d 60.0 nr_r 2]

test model-inductance {low-frequency inductance matches Wheeler within 1 %} -body {
    set output [run_deck inductance [format {* spiral inductance at 100 MHz
.include %s
I1 0 p1 dc 0 ac 1
%s
.control
set wr_singlescale
ac lin 1 100meg 100meg
wrdata @OUTPUT@ v(p1)
.endc
.end} $library [instance X1 p1 0 $geometry 0]]]
    lassign [lindex [read_table $output 3] 0] frequency re im
    set inductance [expr {$im / (2.0 * $pi * $frequency)}]
    set reference [dict with geometry {wheeler $w $s $d $nr_r}]
    expr {abs($inductance / $reference - 1.0) <= 0.01}
} -result 1

test model-resistance-temperature {series resistance follows 3800 ppm/K within 2 %} -body {
    set values {}
    foreach temperature {27 125} {
        set output [run_deck resistance_$temperature [format {* spiral resistance at DC
.include %s
.temp %s
I1 0 p1 dc 1
%s
.control
set wr_singlescale
dc I1 1 1 1
wrdata @OUTPUT@ v(p1)
.endc
.end} $library $temperature [instance X1 p1 0 $geometry 0]]]
        lappend values [lindex [read_table $output 2] 0 1]
    }
    lassign $values cold hot
    set coefficient [expr {($hot / $cold - 1.0) / (125.0 - 27.0)}]
    list [expr {$cold > 0}] [expr {abs($coefficient / 3800e-6 - 1.0) <= 0.02}]
} -result {1 1}

# shunt capacitance between the model with its branches on and off, at 10 MHz
proc shunt_capacitance {name geometry} {
    global library pi
    set values {}
    foreach shunt {1 0} {
        set output [run_deck ${name}_$shunt [format {* spiral shunt capacitance at 10 MHz
.include %s
V1 p1 0 dc 0 ac 1
%s
.control
set wr_singlescale
ac lin 1 10meg 10meg
wrdata @OUTPUT@ i(V1)
.endc
.end} $library [instance X1 p1 p2 $geometry $shunt]]]
        lassign [lindex [read_table $output 3] 0] frequency re im
        lappend values [expr {-$im / (2.0 * $pi * $frequency)}]
    }
    lassign $values with without
    expr {$with - $without}
}

# hand calculation, w 5 um, s 2.1 um, d 60 um, 2 turns
#   outer   = 84.22 um
#   annulus = 2(sqrt 2 - 1)(84.22^2 - 60^2) = 0.828427 * 3493.01 = 2893.71 um^2
#             times 3.233 aF/um^2 = 9355 aF
#   rims    = 8(sqrt 2 - 1)(84.22 + 60) = 3.31371 * 144.22 = 477.90 um
#             times 31.175 aF/um = 14899 aF
#   shunt C = 24254 aF = 24.25 fF, half at each end
test model-shunt-capacitance {shunt capacitance of the hand geometry within 2 % of the annulus} -body {
    set farads [shunt_capacitance shunt_hand $hand]
    puts [format "spiral w 5 um s 2.1 um d 60 um nr_r 2 shunt: model %.2f fF, annulus by hand 24.25 fF" \
        [expr {$farads * 1e15}]]
    expr {abs($farads / 24.25e-15 - 1.0) <= 0.02}
} -result 1

# hand calculation, spiral_full, w 5 um, s 2.1 um, d 84.87 um, 3 turns
#   outer   = 84.87 + 10 + 2 * 14.22 = 123.31 um
#   annulus = 0.828427 * (123.31^2 - 84.87^2) = 0.828427 * 8002.44 = 6629.4 um^2
#             times 3.233 aF/um^2 = 21433 aF
#   rims    = 3.31371 * (123.31 + 84.87) = 689.85 um, times 31.175 aF/um = 21506 aF
#   shunt C = 42939 aF = 42.94 fF, against 81.3 fF with full fringe on every track edge
test model-shunt-spiral-full {shunt capacitance of spiral_full within 2 % of the annulus} -body {
    set farads [shunt_capacitance shunt_full {w 5.0 s 2.1 d 84.87 nr_r 3}]
    puts [format "spiral_full shunt: model %.2f fF, annulus by hand 42.94 fF" [expr {$farads * 1e15}]]
    expr {abs($farads / 42.94e-15 - 1.0) <= 0.02}
} -result 1

test model-extracted-sparameters {extracted form matches the schematic within 0.1 dB and 1 degree} -body {
    lassign [sparameter_difference [sparameters schematic [spiral_form schematic $geometry]] \
        [sparameters extracted [spiral_form extracted $geometry]]] decibels degrees
    list [expr {$decibels <= 0.1}] [expr {$degrees <= 1.0}]
} -result {1 1}

test model-extracted-noise {extracted form matches the schematic noise within the noise bound} -body {
    global noise_bound
    set result {}
    foreach temperature {27 125} {
        lappend result [expr {[noise_difference [output_noise schematic [spiral_form schematic $geometry] $temperature] \
            [output_noise extracted [spiral_form extracted $geometry] $temperature]] <= $noise_bound}]
    }
    return $result
} -result {1 1}

test model-plain-caught {plain capacitors to substrate fail the same comparisons} -body {
    global noise_bound
    lassign [sparameter_difference [sparameters schematic [spiral_form schematic $geometry]] \
        [sparameters plain [spiral_form plain $geometry]]] decibels degrees
    set noise [noise_difference [output_noise schematic [spiral_form schematic $geometry] 27] \
        [output_noise plain [spiral_form plain $geometry] 27]]
    puts [format "plain capacitors against the schematic form: %.3f dB, %.2f degrees, %.3f dB in noise" \
        $decibels $degrees $noise]
    list [expr {$decibels > 0.1 || $degrees > 1.0}] [expr {$noise > $noise_bound}]
} -result {1 1}

test parser-empty {an empty ngspice output is an error} -body {
    read_table [file join $cases ngspice_empty.txt] 3
} -returnCodes error -match glob -result {*no data*}

test parser-nan {a nan in ngspice output is an error} -body {
    read_table [file join $cases ngspice_nan.txt] 3
} -returnCodes error -match glob -result {*"nan" is not a number*}

test parser-garbled {a garbled value in ngspice output is an error} -body {
    read_table [file join $cases ngspice_garbled.txt] 3
} -returnCodes error -match glob -result {*is not a number*}

test parser-short {a short row in ngspice output is an error} -body {
    read_table [file join $cases ngspice_short.txt] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

test parser-missing {a missing ngspice output is an error} -body {
    read_table [file join $rundir no_such_output.txt] 3
} -returnCodes error -match glob -result {*missing*}

cleanupTests
