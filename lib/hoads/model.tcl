package require Tcl 8.6
package provide hoads::model 0.1

# the behavioural two-port of the block, fitted to its S-parameters and noise at the typical corner

namespace eval hoads::model {
    variable low 3.1e9
    variable high 10.6e9
    variable points 151
    variable reference 50.0
    variable boltzmann 1.380649e-23
    variable corner {mos tt hbt typ res typ cap typ temperature 27 supply 2.0}

    # the model is held to the block within these at every point of the band
    variable bounds {s21_db 1.0 nf_db 0.5}

    # written parameters keep four significant digits, so that a second fit writes the same file
    variable digits 4

    variable iterations 600
}

proc hoads::model::fail {message} {
    return -level 2 -code error -errorcode {HOADS MODEL} "model: $message"
}

proc hoads::model::grid {} {
    variable low
    variable high
    variable points
    set frequencies {}
    for {set index 0} {$index < $points} {incr index} {
        lappend frequencies [expr {$low + ($high - $low) * $index / ($points - 1.0)}]
    }
    return $frequencies
}


# decks

# S-parameters over the band, and the input-referred noise with a noiseless 50 ohm source and load
proc hoads::model::analyses {device} {
    variable low
    variable high
    variable points
    variable reference
    join [list \
        "Vp1 in 0 dc 0 ac 1 portnum 1 z0 $reference" \
        "Vp2 out 0 dc 0 ac 0 portnum 2 z0 $reference" \
        "Vs source 0 dc 0 ac 0" \
        "Rs source noise_in $reference noisy=0" \
        "Rl noise_out 0 $reference noisy=0" \
        {*}$device \
        ".control" \
        "set wr_singlescale" \
        "sp lin $points [format %g $low] [format %g $high]" \
        "wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2" \
        "noise v(noise_out) Vs lin $points [format %g $low] [format %g $high]" \
        "setplot noise1" \
        "wrdata noise.txt inoise_spectrum" \
        ".endc" \
        ".end" ""] \n
}

proc hoads::model::block_deck {kit netlist spiral} {
    variable corner
    dict with corner {}
    join [list \
        "* distributed_lna at the typical corner, $temperature C, $supply V, for hoads model" \
        {*}[hoads::simulate::libraries $kit $corner] \
        ".include $spiral" \
        ".include $netlist" \
        ".temp $temperature" \
        [analyses [list \
            "Vcc vcc 0 $supply" \
            "Xdut in out vcc 0 distributed_lna" \
            "Vnoise noise_vcc 0 $supply" \
            "Xnoise noise_in noise_out noise_vcc 0 distributed_lna"]]] \n
}

# pre_osdi loads the compiled model before the netlist is read
proc hoads::model::model_deck {osdi} {
    variable corner
    join [list \
        "* distributed_lna_model, compiled by OpenVAF" \
        ".model lna distributed_lna_model" \
        ".temp [dict get $corner temperature]" \
        [string map [list ".control\n" ".control\npre_osdi $osdi\n"] [analyses [list \
            "Ndut in out 0 lna" \
            "Nnoise noise_in noise_out 0 lna"]]]] \n
}

# one deck in its own folder, through the sizing's runner
proc hoads::model::simulate {kit folder text} {
    file delete -force $folder
    file mkdir $folder
    hoads::write_file [file join $folder deck.sp] $text
    set error [dict get [hoads::simulate::run $kit [list $folder]] $folder]
    if {$error ne ""} {
        fail "[file tail $folder]: $error (log in $folder/run.log)"
    }
    read_run $folder
}

# sp.txt and noise.txt of a run, on the band's grid: a dict of frequencies, complex s11 s21 s12 s22
# as {re im} pairs, and inoise in V/sqrt(Hz)
proc hoads::model::read_run {folder} {
    set expected [grid]
    set sp [hoads::measure::table [file join $folder sp.txt] 9]
    set noise [hoads::measure::table [file join $folder noise.txt] 2]
    foreach rows [list $sp $noise] name {sp.txt noise.txt} {
        if {[llength $rows] != [llength $expected]} {
            fail "$folder/$name holds [llength $rows] points, not [llength $expected]"
        }
        foreach row $rows frequency $expected {
            if {abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
                fail "$folder/$name: [lindex $row 0] Hz where the grid has [format %g $frequency] Hz"
            }
        }
    }
    set run [dict create frequencies $expected]
    foreach name {s11 s21 s12 s22} column {1 3 5 7} {
        dict set run $name [lmap row $sp {lrange $row $column $column+1}]
    }
    dict set run inoise [lmap row $noise {lindex $row 1}]
    return $run
}


# arithmetic

proc hoads::model::decibels {z} {
    lassign $z re im
    expr {10.0 * log10($re * $re + $im * $im)}
}

proc hoads::model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc hoads::model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc hoads::model::add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

proc hoads::model::subtract {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

proc hoads::model::scale {factor z} {
    lmap x $z {expr {$factor * $x}}
}

proc hoads::model::noise_figure {inoise} {
    variable boltzmann
    variable reference
    expr {10.0 * log10(1.0 + $inoise * $inoise / (4.0 * $boltzmann * 290.0 * $reference))}
}

proc hoads::model::round {value} {
    variable digits
    expr {double([format %.[expr {$digits - 1}]e $value])}
}

# Nelder-Mead over a fixed number of iterations, from a start and a step in each coordinate;
# returns {point cost}
proc hoads::model::minimize {cost start steps iterations} {
    set count [llength $start]
    set simplex [list $start]
    for {set index 0} {$index < $count} {incr index} {
        set point $start
        lset point $index [expr {[lindex $point $index] + [lindex $steps $index]}]
        lappend simplex $point
    }
    set values [lmap point $simplex {{*}$cost $point}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap index $order {lindex $simplex $index}]
        set values [lmap index $order {lindex $values $index}]
        set centroid [lrepeat $count 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centroid [lmap sum $centroid x $point {expr {$sum + $x / $count}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap middle $centroid x $worst {expr {2.0 * $middle - $x}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap middle $centroid x $worst {expr {3.0 * $middle - 2.0 * $x}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }
        set toward [expr {$reflected_value < [lindex $values end] ? $reflected : $worst}]
        set contracted [lmap middle $centroid x $toward {expr {0.5 * ($middle + $x)}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < min($reflected_value, [lindex $values end])} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }
        set best [lindex $simplex 0]
        set simplex [lmap point $simplex {lmap b $best x $point {expr {0.5 * ($b + $x)}}}]
        set values [lmap point $simplex {{*}$cost $point}]
    }
    set index [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $index] [lindex $values $index]
}

# the best of several starts, the first of equal costs
proc hoads::model::search {cost starts steps} {
    variable iterations
    set best {}
    foreach start $starts {
        set found [minimize $cost $start $steps $iterations]
        if {$best eq {} || [lindex $found 1] < [lindex $best 1]} {
            set best $found
        }
    }
    return $best
}

# a square linear system by elimination with pivoting
proc hoads::model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail "singular system"
        }
        foreach name {matrix vector} {
            set swap [lindex [set $name] $column]
            lset $name $column [lindex [set $name] $pivot]
            lset $name $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $matrix $row $column]) / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {double($sum) / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Non-negative least squares in relative error: every subset of the basis is solved and the best
# one whose weights are all positive is kept. Each basis row holds the functions at one point.
proc hoads::model::positive_fit {basis target} {
    set count [llength [lindex $basis 0]]
    set best {}
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set subset {}
        for {set index 0} {$index < $count} {incr index} {
            if {$mask & (1 << $index)} {
                lappend subset $index
            }
        }
        set matrix {}
        set vector {}
        foreach j $subset {
            set row {}
            foreach k $subset {
                set sum 0.0
                foreach functions $basis value $target {
                    set sum [expr {$sum + [lindex $functions $j] * [lindex $functions $k] / ($value * $value)}]
                }
                lappend row $sum
            }
            lappend matrix $row
            set sum 0.0
            foreach functions $basis value $target {
                set sum [expr {$sum + [lindex $functions $j] / $value}]
            }
            lappend vector $sum
        }
        if {[catch {solve $matrix $vector} weights] || [tcl::mathfunc::min {*}$weights] <= 0} {
            continue
        }
        set all [lrepeat $count 0.0]
        foreach index $subset weight $weights {
            lset all $index $weight
        }
        set error 0.0
        foreach functions $basis value $target {
            set sum 0.0
            foreach function $functions weight $all {
                set sum [expr {$sum + $function * $weight}]
            }
            set error [expr {$error + (($sum - $value) / $value) ** 2}]
        }
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $all $error]
        }
    }
    if {$best eq {}} {
        fail "no positive weights fit the target"
    }
    return $best
}


# the model's circuit

# impedance of a series inductor into a resistor and capacitor in parallel, at angular frequency w
proc hoads::model::port_impedance {resistance inductance capacitance w} {
    set d [expr {1.0 / ($resistance * $resistance) + $w * $w * $capacitance * $capacitance}]
    list [expr {1.0 / $resistance / $d}] [expr {$w * $inductance - $w * $capacitance / $d}]
}

proc hoads::model::reflection {z} {
    variable reference
    lassign $z re im
    divide [list [expr {$re - $reference}] $im] [list [expr {$re + $reference}] $im]
}

# The gain path from the port voltage to the collector current: the all-pass sections set the
# delay, and a resonance and a real pole the magnitude. Returns {decibels radians}.
proc hoads::model::gain_path {parameters frequency} {
    set pi [expr {acos(-1)}]
    dict with parameters {}
    set u [expr {$frequency / $f_gain}]
    set v [expr {$frequency / $f_delay}]
    set magnitude [expr {20.0 * log10($gm) - 10.0 * log10((1.0 - $u * $u) ** 2 + ($u / $q_gain) ** 2)
        - 10.0 * log10(1.0 + ($frequency / $f_pole) ** 2)}]
    set phase [expr {-atan2($u / $q_gain, 1.0 - $u * $u) - atan($frequency / $f_pole)
        - 2.0 * atan2($v / $q_delay, 1.0 - $v * $v) - 2.0 * atan($frequency / $f_lead)}]
    list $magnitude $phase
}

# from the port voltage to S21: the input divider 1 + S11 and the transimpedance of the output
# network into the load
proc hoads::model::port_factor {parameters frequency} {
    variable reference
    dict with parameters {}
    set w [expr {2.0 * acos(-1) * $frequency}]
    set zin [port_impedance $rin $lin $cin $w]
    set gamma [reflection $zin]
    set collector [port_impedance $rout 0.0 $cout $w]
    lassign $collector cr ci
    set transimpedance [divide [list [expr {$reference * $cr}] [expr {$reference * $ci}]] \
        [list [expr {$cr + $reference}] [expr {$ci + $w * $lout}]]]
    multiply [list [expr {1.0 + [lindex $gamma 0]}] [lindex $gamma 1]] $transimpedance
}

# the equivalent input noise voltage density in V^2/Hz
proc hoads::model::noise_density {parameters frequency} {
    dict with parameters {}
    set u [expr {$frequency / $f_noise}]
    expr {$noise_white + $noise_falling * 1e10 / $frequency
        + $noise_resonant * $u ** 4 / ((1.0 - $u * $u) ** 2 + ($u / $q_noise) ** 2)}
}

# the model's S-parameters and noise over the grid, in the form of a run, from its admittance
# matrix normalized to the reference: the port networks, the reverse coupling and the gain path
# driving the collector node behind the output inductor
proc hoads::model::response {parameters} {
    variable reference
    set run [dict create frequencies [grid]]
    dict with parameters {}
    foreach frequency [grid] {
        set w [expr {2.0 * acos(-1) * $frequency}]
        set input [divide [list $reference 0.0] [port_impedance $rin $lin $cin $w]]
        set output [divide [list $reference 0.0] [port_impedance $rout $lout $cout $w]]
        set collector [port_impedance $rout 0.0 $cout $w]
        lassign [gain_path $parameters $frequency] magnitude phase
        set gain [expr {10.0 ** ($magnitude / 20.0) * $reference}]
        set share [divide $collector [list [lindex $collector 0] [expr {[lindex $collector 1] + $w * $lout}]]]
        set y11 $input
        set y22 $output
        set y12 [list [expr {($w * $c_reverse) ** 2 / $gm * $reference}] 0.0]
        set y21 [scale -1.0 [multiply $share [list [expr {$gain * cos($phase)}] [expr {$gain * sin($phase)}]]]]
        set loop [multiply $y12 $y21]
        set determinant [subtract [multiply [add {1.0 0.0} $y11] [add {1.0 0.0} $y22]] $loop]
        dict lappend run s11 [divide [add [multiply [subtract {1.0 0.0} $y11] [add {1.0 0.0} $y22]] $loop] $determinant]
        dict lappend run s21 [divide [scale -2.0 $y21] $determinant]
        dict lappend run s12 [divide [scale -2.0 $y12] $determinant]
        dict lappend run s22 [divide [add [multiply [add {1.0 0.0} $y11] [subtract {1.0 0.0} $y22]] $loop] $determinant]
        dict lappend run inoise [expr {sqrt([noise_density $parameters $frequency])}]
    }
    return $run
}


# fits

# the port network that follows the magnitude of a reflection over the band
proc hoads::model::fit_port {frequencies target} {
    set cost [list apply {{frequencies target point} {
        lassign $point a b c
        set r [expr {50.0 * exp($a)}]
        set l [expr {1e-9 * exp($b)}]
        set c [expr {1e-13 * exp($c)}]
        set sum 0.0
        foreach frequency $frequencies value $target {
            set w [expr {2.0 * acos(-1) * $frequency}]
            set error [expr {[hoads::model::decibels [hoads::model::reflection \
                [hoads::model::port_impedance $r $l $c $w]]] - $value}]
            set sum [expr {$sum + $error * $error}]
        }
        expr {$sum / [llength $frequencies]}
    }} $frequencies [lmap z $target {decibels $z}]]
    lassign [search $cost {{0 0 0} {0.5 0 0} {-0.5 0 0} {0.5 -1 1}} {0.3 0.5 0.5}] point
    lassign $point a b c
    list [expr {50.0 * exp($a)}] [expr {1e-9 * exp($b)}] [expr {1e-13 * exp($c)}]
}

# Magnitude of the gain path by least fourth powers, so that the largest error is kept down,
# then the all-pass sections to the phase that is left.
proc hoads::model::fit_gain {parameters frequencies s21} {
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies value $s21 {
        set path [divide $value [port_factor $parameters $frequency]]
        lappend magnitudes [decibels $path]
        lappend phases [expr {atan2([lindex $path 1], [lindex $path 0])}]
    }
    set gm [expr {10.0 ** ([tcl::mathop::+ {*}$magnitudes] / [llength $magnitudes] / 20.0)}]

    set cost [list apply {{parameters frequencies magnitudes point} {
        lassign $point a b c d
        dict set parameters gm [expr {exp($a)}]
        dict set parameters f_gain [expr {1e10 * exp($b)}]
        dict set parameters q_gain [expr {exp($c)}]
        dict set parameters f_pole [expr {1e10 * exp($d)}]
        set sum 0.0
        foreach frequency $frequencies value $magnitudes {
            set error [expr {[lindex [hoads::model::gain_path $parameters $frequency] 0] - $value}]
            set sum [expr {$sum + $error ** 4}]
        }
        expr {$sum / [llength $frequencies]}
    }} [dict merge $parameters {f_delay 1e12 q_delay 1.0 f_lead 1e15}] $frequencies $magnitudes]
    set start [expr {log($gm)}]
    lassign [search $cost [list [list $start 0 1 0] [list $start 0.2 0.5 -0.5]] {0.2 0.2 0.3 0.3}] point
    lassign $point a b c d
    dict set parameters gm [round [expr {exp($a)}]]
    dict set parameters f_gain [round [expr {1e10 * exp($b)}]]
    dict set parameters q_gain [round [expr {exp($c)}]]
    dict set parameters f_pole [round [expr {1e10 * exp($d)}]]

    # the all-pass sections leave the magnitude alone, and the first-order one at a low frequency
    # stands for an inversion with a phase lead in the lower band
    set cost [list apply {{parameters frequencies phases point} {
        lassign $point a b c
        dict set parameters f_delay [expr {1e10 * exp($a)}]
        dict set parameters q_delay [expr {exp($b)}]
        dict set parameters f_lead [expr {1e9 * exp($c)}]
        set sum 0.0
        foreach frequency $frequencies value $phases {
            set error [expr {[lindex [hoads::model::gain_path $parameters $frequency] 1] - $value}]
            set sum [expr {$sum + atan2(sin($error), cos($error)) ** 2}]
        }
        expr {$sum / [llength $frequencies]}
    }} [dict merge $parameters {f_delay 1e12 q_delay 1.0 f_lead 1e15}] $frequencies $phases]
    lassign [search $cost {{0 -0.5 0} {0.7 -0.3 -0.2} {-0.5 0 1}} {0.2 0.3 0.3}] point
    lassign $point a b c
    dict set parameters f_delay [round [expr {1e10 * exp($a)}]]
    dict set parameters q_delay [round [expr {exp($b)}]]
    dict set parameters f_lead [round [expr {1e9 * exp($c)}]]
    return $parameters
}

# S12 rises with the square of the reverse coupling's capacitance, which is scaled from 1 fF by
# the root of the geometric mean of the block's S12 over the model's
proc hoads::model::fit_reverse {parameters s12} {
    set capacitance 1e-15
    for {set step 0} {$step < 3} {incr step} {
        set model [response [dict merge $parameters [list c_reverse $capacitance noise_white 0.0 \
            noise_falling 0.0 noise_resonant 0.0 f_noise 1e10 q_noise 1.0]]]
        set sum 0.0
        foreach value $s12 reverse [dict get $model s12] {
            set sum [expr {$sum + ([decibels $value] - [decibels $reverse]) / 20.0 * log(10.0)}]
        }
        set capacitance [expr {$capacitance * exp($sum / [llength $s12] / 2.0)}]
    }
    round $capacitance
}

# the 50 ohm input noise as a white floor, a part falling as 1/f and a part that rises through a
# resonance; the resonance is searched and the three weights solved at each step
proc hoads::model::fit_noise {frequencies inoise} {
    set target [lmap value $inoise {expr {$value * $value}}]
    set basis [list apply {{frequencies f q} {
        lmap frequency $frequencies {
            set u [expr {$frequency / $f}]
            list 1.0 [expr {1e10 / $frequency}] [expr {$u ** 4 / ((1.0 - $u * $u) ** 2 + ($u / $q) ** 2)}]
        }
    }}]
    set cost [list apply {{basis frequencies target point} {
        lassign $point a b
        lindex [hoads::model::positive_fit [{*}$basis $frequencies [expr {1e10 * exp($a)}] [expr {exp($b)}]] $target] 1
    }} $basis $frequencies $target]
    lassign [search $cost {{0 0} {0.3 1}} {0.2 0.3}] point
    lassign $point a b
    set f [round [expr {1e10 * exp($a)}]]
    set q [round [expr {exp($b)}]]
    lassign [positive_fit [{*}$basis $frequencies $f $q] $target] weights
    lassign $weights white falling resonant
    dict create noise_white [round $white] noise_falling [round $falling] noise_resonant [round $resonant] \
        f_noise $f q_noise $q
}

# every parameter of the model from a run of the block
proc hoads::model::fit {run} {
    set frequencies [dict get $run frequencies]
    set parameters [dict create]
    foreach {side name} {in s11 out s22} {
        lassign [fit_port $frequencies [dict get $run $name]] r l c
        dict set parameters r$side [round $r]
        dict set parameters l$side [round $l]
        dict set parameters c$side [round $c]
    }
    set parameters [fit_gain $parameters $frequencies [dict get $run s21]]
    dict set parameters c_reverse [fit_reverse $parameters [dict get $run s12]]
    dict merge $parameters [fit_noise $frequencies [dict get $run inoise]]
}


# comparison

# the largest absolute difference of two curves, with its frequency; the first of equal ones
proc hoads::model::worst {frequencies first second} {
    if {![llength $frequencies] || [llength $first] != [llength $frequencies]
            || [llength $second] != [llength $frequencies]} {
        fail "curves of [llength $first] and [llength $second] points on a grid of [llength $frequencies]"
    }
    set found {}
    foreach frequency $frequencies a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$found eq {} || $difference > [lindex $found 0]} {
            set found [list $difference $frequency]
        }
    }
    return $found
}

# worst differences of the S-parameters and NF in dB and of the phase of S21 in degrees,
# each {difference frequency}
proc hoads::model::differences {block model} {
    set frequencies [dict get $block frequencies]
    if {[dict get $model frequencies] ne $frequencies} {
        fail "the two runs are not on one grid"
    }
    set result [dict create]
    foreach name {s11 s21 s12 s22} {
        dict set result ${name}_db [worst $frequencies \
            [lmap z [dict get $block $name] {decibels $z}] [lmap z [dict get $model $name] {decibels $z}]]
    }
    dict set result nf_db [worst $frequencies \
        [lmap value [dict get $block inoise] {noise_figure $value}] [lmap value [dict get $model inoise] {noise_figure $value}]]
    set degrees [lmap a [dict get $block s21] b [dict get $model s21] {
        set ratio [divide $a $b]
        expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / acos(-1)}
    }]
    dict set result s21_deg [worst $frequencies $degrees [lrepeat [llength $degrees] 0.0]]
    return $result
}

# the bounds that the differences break, as messages; empty when the model holds
proc hoads::model::misses {differences} {
    variable bounds
    set messages {}
    dict for {name bound} $bounds {
        lassign [dict get $differences $name] difference frequency
        if {!($difference <= $bound)} {
            lappend messages [format "%s differs by %.3f dB at %.2f GHz, more than %g dB" \
                $name $difference [expr {$frequency / 1e9}] $bound]
        }
    }
    return $messages
}

proc hoads::model::summary {differences} {
    lmap {name label unit} {s21_db S21 dB s21_deg "S21 phase" degrees nf_db NF dB s11_db S11 dB s22_db S22 dB s12_db S12 dB} {
        lassign [dict get $differences $name] difference frequency
        format "%s %.2f %s at %.2f GHz" $label $difference $unit [expr {$frequency / 1e9}]
    }
}

# the parameters of a written model, by name
proc hoads::model::parameters {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*parameter\s+real\s+(\w+)\s*=\s*(\S+?)\s*;\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path:$number: $name = $value is not a number"
        }
        dict set found $name $value
    }
    foreach name {rin lin cin rout lout cout c_reverse gm f_gain q_gain f_pole f_delay q_delay f_lead
            noise_white noise_falling noise_resonant f_noise q_noise} {
        if {![dict exists $found $name]} {
            fail "$path has no parameter $name"
        }
    }
    return $found
}


# the Verilog-A file

proc hoads::model::verilog_a {parameters netlist differences} {
    variable corner
    variable digits
    dict with corner {}
    set values [dict map {name value} $parameters {format %.${digits}g $value}]
    dict with values {}
    return [string map [list \
        @NETLIST@ $netlist @CORNER@ "hbt_$hbt, mos_$mos, res_$res, cap_$cap, $temperature C, vcc $supply V" \
        @FIT@ [join [lmap line [summary $differences] {string cat "//   " $line}] \n] \
        @RIN@ $rin @LIN@ $lin @CIN@ $cin @ROUT@ $rout @LOUT@ $lout @COUT@ $cout @REVERSE@ $c_reverse \
        @GM@ $gm @FGAIN@ $f_gain @QGAIN@ $q_gain @FPOLE@ $f_pole \
        @FDELAY@ $f_delay @QDELAY@ $q_delay @FLEAD@ $f_lead \
        @WHITE@ $noise_white @FALLING@ $noise_falling @RESONANT@ $noise_resonant @FNOISE@ $f_noise @QNOISE@ $q_noise] \
{// Generated by hoads model from @NETLIST@ at the typical corner
// (@CORNER@). Do not edit by hand: run hoads model.
// Largest differences of the fit from the block, 3.1 to 10.6 GHz:
@FIT@

`include "constants.vams"
`include "disciplines.vams"

// Linear small-signal model of distributed_lna between 50 ohm ports. The input noise is referred
// to a 50 ohm source and does not depend on the temperature.
module distributed_lna_model(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical port, base, collector, cascode;
    electrical delay_drive, delay_mid, delay_cap, lead_drive, lead_cap;
    electrical gain_drive, gain_mid, gain_cap, pole_drive, pole_cap;
    electrical noise_drive, noise_mid, noise_cap;

    // input and output networks, each a series inductor into a resistor and capacitor
    parameter real rin = @RIN@;
    parameter real lin = @LIN@;
    parameter real cin = @CIN@;
    parameter real rout = @ROUT@;
    parameter real lout = @LOUT@;
    parameter real cout = @COUT@;

    // reverse coupling: the collector-base capacitance of each device of the cascode
    parameter real c_reverse = @REVERSE@;

    // gain path: transconductance, resonance near the line cutoff and a real pole
    parameter real gm = @GM@;
    parameter real f_gain = @FGAIN@;
    parameter real q_gain = @QGAIN@;
    parameter real f_pole = @FPOLE@;

    // delay: second-order all-pass, and a first-order all-pass for the phase of the lower band
    parameter real f_delay = @FDELAY@;
    parameter real q_delay = @QDELAY@;
    parameter real f_lead = @FLEAD@;

    // equivalent input noise voltage in V^2/Hz: white, falling as 1/f from its value at 10 GHz,
    // and rising through a resonance
    parameter real noise_white = @WHITE@;
    parameter real noise_falling = @FALLING@;
    parameter real noise_resonant = @RESONANT@;
    parameter real f_noise = @FNOISE@;
    parameter real q_noise = @QNOISE@;

    real v_delay, v_lead;

    // The sections are series RLC and RC loops of 1 ohm driven by ideal sources: the voltage
    // across R is the band-pass or high-pass output, and across C the low-pass output.
    analog begin
        // input noise in series with the input
        V(in, port) <+ white_noise(noise_white, "white") + flicker_noise(noise_falling * 1e10, 1.0, "falling")
            + V(noise_drive, noise_mid);
        V(noise_drive, gnd) <+ white_noise(noise_resonant, "resonant");
        V(noise_drive, noise_mid) <+ q_noise / (`M_TWO_PI * f_noise) * ddt(I(noise_drive, noise_mid));
        I(noise_mid, noise_cap) <+ V(noise_mid, noise_cap);
        I(noise_cap, gnd) <+ 1.0 / (`M_TWO_PI * f_noise * q_noise) * ddt(V(noise_cap, gnd));

        // input network
        V(port, base) <+ lin * ddt(I(port, base));
        I(base, gnd) <+ V(base, gnd) / rin + cin * ddt(V(base, gnd));

        // delay
        V(delay_drive, gnd) <+ V(port, gnd);
        V(delay_drive, delay_mid) <+ q_delay / (`M_TWO_PI * f_delay) * ddt(I(delay_drive, delay_mid));
        I(delay_mid, delay_cap) <+ V(delay_mid, delay_cap);
        I(delay_cap, gnd) <+ 1.0 / (`M_TWO_PI * f_delay * q_delay) * ddt(V(delay_cap, gnd));
        v_delay = V(port, gnd) - 2.0 * V(delay_mid, delay_cap);

        V(lead_drive, gnd) <+ v_delay;
        I(lead_drive, lead_cap) <+ 1.0 / (`M_TWO_PI * f_lead) * ddt(V(lead_drive, lead_cap));
        I(lead_cap, gnd) <+ V(lead_cap, gnd);
        v_lead = v_delay - 2.0 * V(lead_cap, gnd);

        // gain path
        V(gain_drive, gnd) <+ v_lead;
        V(gain_drive, gain_mid) <+ q_gain / (`M_TWO_PI * f_gain) * ddt(I(gain_drive, gain_mid));
        I(gain_mid, gain_cap) <+ V(gain_mid, gain_cap);
        I(gain_cap, gnd) <+ 1.0 / (`M_TWO_PI * f_gain * q_gain) * ddt(V(gain_cap, gnd));

        V(pole_drive, gnd) <+ V(gain_cap, gnd);
        I(pole_drive, pole_cap) <+ V(pole_drive, pole_cap);
        I(pole_cap, gnd) <+ 1.0 / (`M_TWO_PI * f_pole) * ddt(V(pole_cap, gnd));

        // output network, the current driven into the collector node
        I(gnd, collector) <+ gm * V(pole_cap, gnd);
        I(collector, gnd) <+ V(collector, gnd) / rout + cout * ddt(V(collector, gnd));
        V(collector, out) <+ lout * ddt(I(collector, out));

        // Reverse coupling through the inner node of the cascode, 1/gm to ground, by controlled
        // sources so that neither port is loaded by the two capacitances.
        V(cascode, gnd) <+ c_reverse / gm * ddt(V(out, gnd));
        I(in, gnd) <+ -c_reverse * ddt(V(cascode, gnd));
    end
endmodule
}]
}


# hoads model

# runs the block, fits the model and writes it; returns {parameters differences}
proc hoads::model::build {root kit output} {
    set netlist build/netlists/distributed_lna.spice
    if {![file readable [file join $root $netlist]]} {
        fail "cannot read [file join $root $netlist]: run make $netlist first"
    }
    set block [simulate $kit [file join $root build model block] \
        [block_deck $kit [file join $root $netlist] [file join $root models spiral.lib]]]
    set parameters [fit $block]
    set differences [differences $block [response $parameters]]
    hoads::write_file $output [verilog_a $parameters $netlist $differences]
    list $parameters $differences
}
