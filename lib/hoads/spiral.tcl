package require Tcl 8.6
package provide hoads::spiral 0.1

# Geometry is in micrometres and inductance in henries. The procs follow the
# inductor2 PCell of the SG13_dev library: d is the inner diameter across flats
# of the innermost turn, and every further turn adds 2*(s + w + 0.01) to it.

namespace eval hoads::spiral {
    namespace export outer_diameter minimum_diameter track_length wheeler \
        current_sheet solve shunt series_resistance

    variable mu0 [expr {4e-7 * acos(-1)}]

    # kit limits
    # PCell Wmin 2u equals TM2.a and PCell Smin 2.1u is above TM2.b (2.00 um),
    # SG13G2 Layout Rules, section 5.25
    variable minimum_width 2.0
    variable minimum_space 2.1
    variable grid 0.005
    variable step_extra 0.01

    # octagon side over diameter across flats, tan(22.5 deg)
    variable side_ratio [expr {sqrt(2.0) - 1.0}]

    variable tolerance 0.005
}

proc hoads::spiral::fail {code message} {
    return -level 2 -code error -errorcode [list HOADS SPIRAL $code] $message
}

# argument count
proc hoads::spiral::arguments {command names values} {
    if {[llength $values] != [llength $names]} {
        set count [llength $values]
        if {$count < [llength $names]} {
            set missing [lrange $names $count end]
            set text "missing argument [join $missing {, }]"
        } else {
            set text "too many arguments"
        }
        fail ARGS "$command: $text (usage: $command [join $names { }])"
    }
    return $values
}

proc hoads::spiral::number {name value} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $value]} {
        fail NUMBER "$name \"$value\" is not a number (plain decimal, no unit)"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1e300} {
        fail NUMBER "$name \"$value\" is not a finite number"
    }
    return $number
}

proc hoads::spiral::count {name text} {
    set value [number $name $text]
    if {$value != floor($value)} {
        fail TURNS "$name $text is not a whole number of turns"
    }
    if {$value < 1} {
        fail TURNS "$name $text: the spiral needs at least one turn"
    }
    return [expr {int($value)}]
}

# PCell grid snap, GridFix in the kit's utility functions
proc hoads::spiral::gridfix {value} {
    variable grid
    return [expr {floor($value / $grid + 0.001) * $grid}]
}

proc hoads::spiral::width_value {w} {
    variable minimum_width
    set w [number width $w]
    if {$w < $minimum_width - 1e-9} {
        fail WIDTH "width $w um is below the kit minimum $minimum_width um"
    }
    return [expr {2.0 * [gridfix [expr {0.5 * $w}]]}]
}

proc hoads::spiral::space_value {s} {
    variable minimum_space
    set s [number spacing $s]
    if {$s < $minimum_space - 1e-9} {
        fail SPACING "spacing $s um is below the kit minimum $minimum_space um"
    }
    return [gridfix $s]
}

# inductor_minD of the PCell
proc hoads::spiral::pcell_minimum {w s turns} {
    set root2 [expr {sqrt(2.0)}]
    set var [expr {1.0 + $root2}]
    set cross [gridfix [expr {$w / $root2 + $s / 2.0}]]
    set via [gridfix [expr {$s * 0.4143}]]
    if {$turns == 1} {
        return [expr {[gridfix [expr {($s + 2.0 * $w) * $var / 2.0 + 0.02}]] * 2.0}]
    } elseif {$turns == 2} {
        return [gridfix [expr {($cross + $via + 0.02 + $w) * 2.0 * $var + 0.01}]]
    }
    return [gridfix [expr {(($cross + $via) * 2.0 + 2.0 * $s + 4.0 * $w) * $var}]]
}

# checked and snapped geometry as the PCell draws it
proc hoads::spiral::geometry {w s d turns} {
    set w [width_value $w]
    set s [space_value $s]
    set turns [count turns $turns]
    set d [number diameter $d]
    if {$d <= 0} {
        fail DIAMETER "diameter $d um must be positive"
    }
    set given $d
    set d [expr {2.0 * [gridfix [expr {0.5 * $d}]]}]

    # The PCell silently draws its minimum when d is smaller, so the formulas
    # would describe a spiral that is never built. The minimum itself can lie
    # between two snapped values, and the PCell then draws the minimum.
    set dmin [pcell_minimum $w $s $turns]
    if {$d < $dmin && $given >= $dmin - 1e-9} {
        set d $dmin
    }
    if {$d < $dmin - 1e-9} {
        fail DIAMETER "diameter $d um is below the PCell minimum $dmin um\
            for w $w um, s $s um and $turns turns"
    }
    return [list $w $s $d $turns]
}

proc hoads::spiral::outer_of {w s d turns} {
    variable step_extra
    return [expr {$d + 2.0 * $w + 2.0 * ($turns - 1) * ($s + $w + $step_extra)}]
}

proc hoads::spiral::wheeler_of {w s d turns} {
    variable mu0
    set outer [outer_of $w $s $d $turns]
    set average [expr {0.5 * ($outer + $d) * 1e-6}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    return [expr {2.25 * $mu0 * $turns * $turns * $average / (1.0 + 3.55 * $fill)}]
}

proc hoads::spiral::sheet_of {w s d turns} {
    variable mu0
    set outer [outer_of $w $s $d $turns]
    set average [expr {0.5 * ($outer + $d) * 1e-6}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    return [expr {$mu0 * $turns * $turns * $average * 1.07 / 2.0
        * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
}

# public procs

proc hoads::spiral::outer_diameter {args} {
    lassign [arguments outer_diameter {w s d turns} $args] w s d turns
    return [outer_of {*}[geometry $w $s $d $turns]]
}

proc hoads::spiral::minimum_diameter {args} {
    lassign [arguments minimum_diameter {w s turns} $args] w s turns
    return [pcell_minimum [width_value $w] [space_value $s] [count turns $turns]]
}

# centre line of all turns, feed lines not included
proc hoads::spiral::track_length {args} {
    variable side_ratio
    variable step_extra
    lassign [arguments track_length {w s d turns} $args] w s d turns
    lassign [geometry $w $s $d $turns] w s d turns
    set step [expr {2.0 * ($s + $w + $step_extra)}]
    return [expr {8.0 * $side_ratio
        * ($turns * ($d + $w) + $step * $turns * ($turns - 1) / 2.0)}]
}

# modified Wheeler, octagon K1 2.25 and K2 3.55
proc hoads::spiral::wheeler {args} {
    lassign [arguments wheeler {w s d turns} $args] w s d turns
    return [wheeler_of {*}[geometry $w $s $d $turns]]
}

# current sheet, octagon c1 1.07, c2 2.29, c3 0, c4 0.19
proc hoads::spiral::current_sheet {args} {
    lassign [arguments current_sheet {w s d turns} $args] w s d turns
    return [sheet_of {*}[geometry $w $s $d $turns]]
}

# the candidate with the least outer diameter, the first of equals
proc hoads::spiral::least_outer {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq {} || [dict get $candidate outer] < [dict get $best outer] - 1e-9} {
            set best $candidate
        }
    }
    return $best
}

# Width and spacing stay fixed. For every turn count from 1 to -maxturns the
# diameter is bisected in 0.01 um steps between the PCell minimum and the
# largest d that keeps the outer diameter within -maxdiameter. The nearest grid
# point to the target is kept if it is within 0.5 %. Of the turn counts that
# succeed, the smallest outer diameter wins and a tie goes to fewer turns.
proc hoads::spiral::solve {args} {
    variable tolerance
    if {[llength $args] < 1} {
        fail ARGS "solve: missing argument target (usage: solve target ?-width um?\
            ?-space um? ?-maxturns n? ?-maxdiameter um?)"
    }
    set target [number target [lindex $args 0]]
    if {$target <= 0} {
        fail TARGET "target [lindex $args 0] H must be positive"
    }
    set options [dict create -width 5.0 -space 2.1 -maxturns 10 -maxdiameter 300.0]
    set rest [lrange $args 1 end]
    if {[llength $rest] % 2} {
        fail ARGS "solve: option [lindex $rest end] has no value"
    }
    foreach {name value} $rest {
        if {![dict exists $options $name]} {
            fail OPTION "solve: unknown option \"$name\", expected one of\
                [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set w [width_value [dict get $options -width]]
    set s [space_value [dict get $options -space]]
    set maxturns [count -maxturns [dict get $options -maxturns]]
    set maxdiameter [number -maxdiameter [dict get $options -maxdiameter]]
    if {$maxdiameter <= 0} {
        fail DIAMETER "-maxdiameter $maxdiameter um must be positive"
    }

    set candidates {}
    set smallest {}
    for {set turns 1} {$turns <= $maxturns} {incr turns} {
        # diameter in hundredths of a micrometre
        set low [expr {int(ceil([pcell_minimum $w $s $turns] * 100.0 - 1e-6))}]
        set high [expr {int(floor(($maxdiameter - [outer_of $w $s 0.0 $turns]) * 100.0 + 1e-6))}]
        if {$smallest eq {} && $low <= $high} {
            set smallest [wheeler_of $w $s [expr {$low / 100.0}] $turns]
        }
        if {$low > $high} {
            continue
        }
        if {[wheeler_of $w $s [expr {$high / 100.0}] $turns] < $target * (1.0 - $tolerance)} {
            continue
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[wheeler_of $w $s [expr {$middle / 100.0}] $turns] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set found {}
        foreach k [list $low $high] {
            set d [expr {$k / 100.0}]
            set value [wheeler_of $w $s $d $turns]
            set error [expr {abs($value / $target - 1.0)}]
            if {$error <= $tolerance && ($found eq {} || $error < [lindex $found 2])} {
                set found [list $d $value $error]
            }
        }
        if {$found eq {}} {
            continue
        }
        lassign $found d value
        lappend candidates [dict create w $w s $s d $d nr_r $turns L $value outer [outer_of $w $s $d $turns]]
    }
    set best [least_outer $candidates]

    if {$best eq {}} {
        if {$smallest ne {} && $target < $smallest * (1.0 - $tolerance)} {
            fail TARGET "target $target H is too small: the smallest legal spiral\
                (one turn at the PCell minimum d, w $w um, s $s um) has $smallest H"
        }
        fail TARGET "target $target H is too large: no legal spiral with w $w um,\
            s $s um, at most $maxturns turns and an outer diameter within\
            $maxdiameter um reaches it within [expr {$tolerance * 100}] %"
    }
    return [dict remove $best outer]
}

# one end's shunt branch as spiral_shunt in models/spiral.lib draws it, for an
# extracted netlist that writes the branch as plain elements
proc hoads::spiral::shunt {args} {
    variable side_ratio
    lassign [arguments shunt {w s d turns} $args] w s d turns
    lassign [geometry $w $s $d $turns] w s d turns
    set outer [expr {[outer_of $w $s $d $turns] * 1e-6}]
    set inner [expr {$d * 1e-6}]

    # solid annulus under the turns, fringe on its two rims
    set annulus [expr {2.0 * $side_ratio * ($outer * $outer - $inner * $inner)}]
    set rims [expr {8.0 * $side_ratio * ($outer + $inner)}]
    return [dict create \
        oxide [expr {(3.233e-6 * $annulus + 31.175e-12 * $rims) / 2.0}] \
        substrate_r [expr {0.5 / $outer}] \
        substrate_c [expr {11.9 * 8.8541878e-12 * $outer}]]
}

# series resistance as the model's R1 draws it: TopMetal2 at 11 mohm/sq, 3 um thick,
# with the skin factor at 6 GHz, at 27 C
proc hoads::spiral::series_resistance {args} {
    variable mu0
    lassign [arguments series_resistance {w s d turns} $args] w s d turns
    lassign [geometry $w $s $d $turns] w s d turns
    set depth [expr {sqrt(11e-3 * 3e-6 / (acos(-1) * 6e9 * $mu0))}]
    set skin [expr {3e-6 / ($depth * (1.0 - exp(-3e-6 / $depth)))}]
    return [expr {11e-3 * [track_length $w $s $d $turns] / $w * $skin}]
}
