package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# run folder first, emptied so that a model compiled by an earlier run is never simulated
set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests model]
file delete -force $rundir
file mkdir $rundir
configure {*}$argv

foreach library {files simulate measure model} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases model]
set committed [file join $root models distributed_lna_model.va]
set osdi [file join $rundir distributed_lna_model.osdi]
set netlist [file join $root build netlists distributed_lna.spice]
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc report {title differences} {
    puts "$title: [join [hoads::model::summary $differences] {, }]"
}

# the block and the compiled model, each run once

proc block_run {} {
    global kit netlist root rundir
    if {![file readable $netlist]} {
        error "$netlist is missing: run make build/netlists/distributed_lna.spice first"
    }
    hoads::model::simulate $kit [file join $rundir block] \
        [hoads::model::block_deck $kit $netlist [file join $root models spiral.lib]]
}

proc model_run {} {
    global kit osdi rundir
    if {![file exists $osdi]} {
        error "$osdi is missing: the compile case did not pass"
    }
    hoads::model::simulate $kit [file join $rundir model] [hoads::model::model_deck $osdi]
}

test compile {OpenVAF compiles the committed model} -body {
    exec openvaf $committed -o $osdi 2>@1
    file size $osdi
} -match glob -result {[1-9]*}

test against-block {the compiled model holds S21 within 1 dB and NF within 0.5 dB of the block over the band} -body {
    set differences [hoads::model::differences [block_run] [model_run]]
    report "compiled model against the block, typical corner" $differences
    hoads::model::misses $differences
} -result {}

# the compiled file against the equations of the fit, so that the writer and the fit agree
test follows-fit {the compiled model follows its fitted response within 0.05 dB} -body {
    set differences [hoads::model::differences \
        [hoads::model::response [hoads::model::parameters $committed]] [model_run]]
    report "compiled model against its fitted response" $differences
    list [expr {[lindex [dict get $differences s21_db] 0] <= 0.05}] \
        [expr {[lindex [dict get $differences nf_db] 0] <= 0.05}] \
        [expr {[lindex [dict get $differences s11_db] 0] <= 0.05}] \
        [expr {[lindex [dict get $differences s22_db] 0] <= 0.05}] \
        [expr {[lindex [dict get $differences s12_db] 0] <= 0.05}]
} -result {1 1 1 1 1}

test current {the committed model is the one that hoads model writes now} -body {
    set regenerated [file join $rundir regenerated.va]
    exec [info nameofexecutable] [file join $root hoads] model --out $regenerated 2>@1
    if {[contents $regenerated] ne [contents $committed]} {
        catch {exec diff $committed $regenerated} changes
        puts $changes
        error "models/distributed_lna_model.va is stale: run make model and commit it"
    }
    return same
} -result same

# bounds, on the good case against itself with one point moved

proc moved {name index change} {
    global cases
    set run [hoads::model::read_run [file join $cases good]]
    set values [dict get $run $name]
    lset values $index [{*}$change [lindex $values $index]]
    dict set run $name $values
    return $run
}

proc gain {decibels z} {
    set factor [expr {10.0 ** ($decibels / 20.0)}]
    lmap part $z {expr {$part * $factor}}
}

# the inoise that raises the noise figure of the good case (1 nV/sqrt(Hz), 3.519 dB) by a step
proc raised {step inoise} {
    set factor [expr {10.0 ** (([hoads::model::noise_figure $inoise] + $step) / 10.0)}]
    expr {sqrt(($factor - 1.0) * 4.0 * 1.380649e-23 * 290.0 * 50.0)}
}

proc misses {name index change} {
    global cases
    set block [hoads::model::read_run [file join $cases good]]
    llength [hoads::model::misses [hoads::model::differences $block [moved $name $index $change]]]
}

test s21-just-past {S21 1.01 dB off at one point breaks the bound} -body {
    misses s21 40 {gain 1.01}
} -result 1

test s21-just-inside {S21 0.99 dB off at one point is within the bound} -body {
    misses s21 40 {gain -0.99}
} -result 0

test nf-just-past {NF 0.51 dB off at one point breaks the bound} -body {
    misses inoise 100 {raised 0.51}
} -result 1

test nf-just-inside {NF 0.49 dB off at one point is within the bound} -body {
    misses inoise 100 {raised 0.49}
} -result 0

test nf-lower-past {NF 0.51 dB below the block's breaks the bound as well} -body {
    misses inoise 0 {raised -0.51}
} -result 1

test s21-reported {the worst S21 difference is reported with its frequency} -body {
    set block [hoads::model::read_run [file join $cases good]]
    hoads::model::misses [hoads::model::differences $block [moved s21 40 {gain 1.2}]]
} -result {{s21_db differs by 1.200 dB at 5.10 GHz, more than 1 dB}}

# worst differences

test worst-later {the larger difference is found when it comes second} -body {
    hoads::model::worst {1e9 2e9 3e9} {0.3 0.7 0.5} {0.0 0.0 0.0}
} -result {0.7 2e9}

test worst-earlier {the larger difference is found when it comes first} -body {
    hoads::model::worst {1e9 2e9 3e9} {0.7 0.3 0.5} {0.0 0.0 0.0}
} -result {0.7 1e9}

test worst-sign {a difference counts by its size whichever curve is higher} -body {
    hoads::model::worst {1e9 2e9 3e9} {1.0 1.0 1.0} {1.2 0.4 1.3}
} -match glob -result {0.6* 2e9}

test worst-tie {of equal differences the first is taken} -body {
    hoads::model::worst {1e9 2e9 3e9} {0.5 0.0 0.5} {0.0 0.0 0.0}
} -result {0.5 1e9}

test worst-lengths {curves of unequal length are an error} -body {
    failure {hoads::model::worst {1e9 2e9} {0.5 0.1} {0.0}}
} -match glob -result {{HOADS MODEL} *}

test differences-grid {runs on different grids are an error} -body {
    set block [hoads::model::read_run [file join $cases good]]
    set other $block
    dict set other frequencies [lreplace [dict get $block frequencies] 0 0 3e9]
    failure {hoads::model::differences $block $other}
} -match glob -result {{HOADS MODEL} *not on one grid*}

# run files

test read-good {a run on the band's grid is read whole} -body {
    set run [hoads::model::read_run [file join $cases good]]
    list [llength [dict get $run frequencies]] [lindex [dict get $run s21] 0] [lindex [dict get $run inoise] end]
} -result {151 {5.00000000e+00 0.00000000e+00} 1.00000000e-09}

test read-missing {a run folder without output is an error} -body {
    failure {hoads::model::read_run [file join $cases no_such_run]}
} -match glob -result {{HOADS MEASURE} *missing*}

test read-no-noise {a run without its noise file is an error} -body {
    failure {hoads::model::read_run [file join $cases no_noise]}
} -match glob -result {{HOADS MEASURE} *noise.txt is missing*}

test read-garbled {a garbled value is an error} -body {
    failure {hoads::model::read_run [file join $cases garbled]}
} -match glob -result {{HOADS MEASURE} *"5.00000000e+0x" is not a number*}

test read-short {a run of fewer points than the grid is an error} -body {
    failure {hoads::model::read_run [file join $cases short]}
} -match glob -result {{HOADS MODEL} *150 points, not 151*}

test read-off-grid {a frequency off the grid is an error} -body {
    failure {hoads::model::read_run [file join $cases off_grid]}
} -match glob -result {{HOADS MODEL} *6.85100000e+09 Hz where the grid has 6.85e+09 Hz*}

test parameters-read {the committed model's parameters are read by name} -body {
    set parameters [hoads::model::parameters $committed]
    list [dict size $parameters] [expr {[dict get $parameters gm] > 0}]
} -result {19 1}

test parameters-garbled {a garbled parameter is an error} -body {
    failure {hoads::model::parameters [file join $cases garbled.va]}
} -match glob -result {{HOADS MODEL} *gm = 0.16.46 is not a number*}

test parameters-missing {a model without one of its parameters is an error} -body {
    failure {hoads::model::parameters [file join $cases missing.va]}
} -match glob -result {{HOADS MODEL} *no parameter q_noise*}

test parameters-no-file {a missing model file is an error} -body {
    failure {hoads::model::parameters [file join $cases no_such_model.va]}
} -match glob -result {{HOADS MODEL} *cannot read*}

# fitting

# hand figure: inoise^2 = 4 k 290 K 50 ohm doubles the noise, 3.0103 dB
test noise-figure-hand {input noise equal to the source's gives 3.01 dB} -body {
    format %.4f [hoads::model::noise_figure [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]]
} -result 3.0103

test solve-hand {a 3 by 3 system that needs a row exchange} -body {
    lmap value [hoads::model::solve {{0 2 1} {1 1 0} {2 0 3}} {7 3 11}] {format %.6f $value}
} -result {1.000000 2.000000 3.000000}

test minimize-bowl {the minimizer finds the bottom of a shifted bowl} -body {
    lassign [hoads::model::minimize {apply {{point} {
        lassign $point x y
        expr {($x - 1.5) ** 2 + 3.0 * ($y + 0.5) ** 2}
    }}} {0 0} {0.3 0.3} 200] point
    lmap value $point {format %.4f $value}
} -result {1.5000 -0.5000}

# weights 2 and 3 on 1 and f^2, none on 1/f
test positive-fit-known {known positive weights are found} -body {
    set basis {}
    set target {}
    foreach f {1 2 3 4 5 6} {
        lappend basis [list 1.0 [expr {1.0 / $f}] [expr {$f * $f}]]
        lappend target [expr {2.0 + 3.0 * $f * $f}]
    }
    lmap value [lindex [hoads::model::positive_fit $basis $target] 0] {format %.6f $value}
} -result {2.000000 0.000000 3.000000}

# a falling target that a least-squares line would meet with a negative slope
test positive-fit-never-negative {no weight of the best fit is negative} -body {
    set basis {}
    set target {}
    foreach f {1 2 3 4 5 6} {
        lappend basis [list 1.0 [expr {double($f)}]]
        lappend target [expr {10.0 - $f}]
    }
    lassign [hoads::model::positive_fit $basis $target] weights
    list [expr {[lindex $weights 0] > 0}] [lindex $weights 1]
} -result {1 0.0}

cleanupTests
