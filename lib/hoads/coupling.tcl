package require Tcl 8.6
package provide hoads::coupling 0.1

# Mutual inductance between the block's spirals, from the centre lines of the turns that the
# inductor2 PCell draws. Geometry is in micrometres and inductance in henries. Every filament lies
# in one plane, so the TopMetal1 underpass and leads, whose middle lies 5.3 um below that of
# TopMetal2 in the kit's layer stack, are taken at the height of TopMetal2.

namespace eval hoads::coupling {
    variable mu0 [expr {4e-7 * acos(-1)}]

    # the PCell's own step grid, next to the 5 nm snap of GridFix
    variable step_grid 0.01

    # PCell feed lines start 1 um below its origin
    variable lead_start -1.0

    # thickness in the kit's typical interconnect technology file (ITF), CONDUCTOR entries
    variable thickness {TopMetal2 3.0 TopMetal1 2.0}

    # Gauss-Legendre, 8 points on -1..1
    variable nodes {-0.9602898564975363 -0.7966664774136267 -0.5255324099163290 -0.1834346424956498
        0.1834346424956498 0.5255324099163290 0.7966664774136267 0.9602898564975363}
    variable weights {0.1012285362903763 0.2223810344533745 0.3137066458778873 0.3626837833783620
        0.3626837833783620 0.3137066458778873 0.2223810344533745 0.1012285362903763}

    # panels of the outer integral per segment; more than this and two filaments nearly touch
    variable most_panels 64

    # pairs below this coupling factor are left out unless they are neighbours
    variable least_factor 0.005
}

proc hoads::coupling::fail {message} {
    return -level 2 -code error -errorcode {HOADS COUPLING} "coupling: $message"
}

proc hoads::coupling::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        fail "$name \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

# point helpers, each point {x y z}
proc hoads::coupling::difference {a b} {
    lassign $a ax ay az
    lassign $b bx by bz
    list [expr {$ax - $bx}] [expr {$ay - $by}] [expr {$az - $bz}]
}

proc hoads::coupling::dot {a b} {
    lassign $a ax ay az
    lassign $b bx by bz
    expr {$ax * $bx + $ay * $by + $az * $bz}
}

proc hoads::coupling::length {a} {
    expr {sqrt([dot $a $a])}
}

proc hoads::coupling::point_segment_distance {p a b} {
    set along [difference $b $a]
    set squared [dot $along $along]
    set fraction [expr {$squared > 0 ? [dot [difference $p $a] $along] / $squared : 0.0}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    lassign $a ax ay az
    lassign $along ux uy uz
    length [difference $p [list [expr {$ax + $fraction * $ux}] [expr {$ay + $fraction * $uy}] \
        [expr {$az + $fraction * $uz}]]]
}

# integral of dl/r along the straight filament a-b seen from p, in closed form
# The form is picked by which end p is nearer to along the filament, because the other one
# cancels to zero on the filament's own line.
proc hoads::coupling::line_integral {p a b unit} {
    set ta [difference $a $p]
    set tb [difference $b $p]
    set la [dot $ta $unit]
    set lb [dot $tb $unit]
    set ra [length $ta]
    set rb [length $tb]
    if {$la + $lb >= 0} {
        set top [expr {$rb + $lb}]
        set bottom [expr {$ra + $la}]
    } else {
        set top [expr {$ra - $la}]
        set bottom [expr {$rb - $lb}]
    }
    if {$top <= 0 || $bottom <= 0} {
        fail "two filaments touch at ([join [lrange $p 0 1] {, }]) um"
    }
    expr {log($top / $bottom)}
}

# mutual inductance of two straight filaments a-b and c-d, with the current from a to b and
# from c to d; the inner integral in closed form, the outer by Gauss-Legendre on panels no
# longer than about half the distance between the filaments
proc hoads::coupling::filament_pair {a b c d} {
    variable nodes
    variable weights
    variable most_panels
    set first [difference $b $a]
    set second [difference $d $c]
    set first_length [length $first]
    set second_length [length $second]
    if {$first_length <= 0 || $second_length <= 0} {
        fail "a filament has no length"
    }
    set first_unit [lmap value $first {expr {$value / $first_length}}]
    set second_unit [lmap value $second {expr {$value / $second_length}}]
    set cosine [dot $first_unit $second_unit]
    if {abs($cosine) < 1e-12} {
        return 0.0
    }

    set distance [expr {min([point_segment_distance $a $c $d], [point_segment_distance $b $c $d],
        [point_segment_distance $c $a $b], [point_segment_distance $d $a $b])}]
    set panels [expr {$distance > 0 ? int(ceil(2.0 * $first_length / $distance)) : $most_panels}]
    set panels [expr {max(1, min($most_panels, $panels))}]

    lassign $a ax ay az
    lassign $first ux uy uz
    set sum 0.0
    set step [expr {1.0 / $panels}]
    for {set panel 0} {$panel < $panels} {incr panel} {
        set middle [expr {($panel + 0.5) * $step}]
        foreach node $nodes weight $weights {
            set fraction [expr {$middle + 0.5 * $step * $node}]
            set p [list [expr {$ax + $fraction * $ux}] [expr {$ay + $fraction * $uy}] [expr {$az + $fraction * $uz}]]
            set sum [expr {$sum + 0.5 * $step * $weight * [line_integral $p $c $d $second_unit]}]
        }
    }
    # mu0/4pi, um to m
    expr {1e-7 * 1e-6 * $cosine * $first_length * $sum}
}

# spiral geometry

# The centre line of every turn, half by half, in the PCell's own frame (origin midway between
# the feed lines at their lower end, turns above). A path is a list of points from LA to LB,
# each {x y z kind layer} where kind and layer describe the segment that ends at the point.
proc hoads::coupling::pcell_path {w s d turns} {
    variable step_grid
    variable lead_start
    lassign [hoads::spiral::geometry $w $s $d $turns] w s d turns
    set grid $step_grid
    set var [expr {1.0 + sqrt(2.0)}]
    set x_cross [hoads::spiral::gridfix [expr {$w / sqrt(2.0) + $s / 2.0}]]
    set via_cross [expr {[hoads::spiral::gridfix [expr {$s * 0.4143}]] + $grid}]
    set corner [expr {[hoads::spiral::gridfix [expr {$w * 0.4143}]] + $grid}]
    set x_via [expr {$x_cross + $via_cross + $grid}]
    set y_first [expr {$turns * $w + ($turns - 1) * $s + 30.0 - $w}]
    if {$turns <= 2} {
        set x_lead [expr {($s + $w) / 2.0}]
    } else {
        set x_lead [expr {$x_via + $s + 1.5 * $w}]
    }
    set lead_layer [expr {$turns == 1 ? "TopMetal2" : "TopMetal1"}]

    # one octagon per turn: top and bottom of the centre line, its vertical side, the corners
    for {set turn 0} {$turn < $turns} {incr turn} {
        set y2 [expr {$y_first - $turn * ($w + $s)}]
        set diameter [expr {$d + 2.0 * $turn * ($s + $w + $grid)}]
        set side [expr {[hoads::spiral::gridfix [expr {$diameter / (2.0 * $var)}]] * 2.0}]
        set cathetus [expr {($diameter - $side) / 2.0}]
        set octagon($turn) [dict create \
            top [expr {$y2 + 1.5 * $w + $diameter}] \
            bottom [expr {$y2 + 0.5 * $w}] \
            flat [expr {($diameter + $w) / 2.0}] \
            upper [expr {$y2 + $w + $cathetus + $side + $corner / 2.0}] \
            lower [expr {$y2 + $w + $cathetus - $corner / 2.0}] \
            bend [expr {$side / 2.0 + $corner / 2.0}] \
            end [expr {$turn == 0 ? $x_lead : $x_via}]]
    }

    set path [list [list [expr {-$x_lead}] $lead_start 0.0 start $lead_layer]]
    set last [expr {$turns - 1}]

    # out: even turns up their left half, odd turns down their right half
    # Of the two crossovers between a pair of turns, the one from the inner turn's left half runs
    # on TopMetal2 at the top and on TopMetal1 at the bottom.
    for {set turn 0} {$turn < $turns} {incr turn} {
        set kind [expr {$turn == 0 ? "lead" : "crossover"}]
        set layer [expr {$turn == 0 ? $lead_layer : ($turn % 2 ? "TopMetal2" : "TopMetal1")}]
        if {$turn % 2 == 0} {
            lappend path {*}[half $octagon($turn) left $kind $layer $x_via]
        } else {
            lappend path {*}[half $octagon($turn) right $kind $layer $x_via]
        }
    }

    # back: the other half of every turn, outermost first; the bar joins the two halves of the
    # outermost turn across the middle
    for {set turn $last} {$turn >= 0} {incr turn -1} {
        set kind [expr {$turn == $last ? "bar" : "crossover"}]
        set layer [expr {$turn == $last || $turn % 2 ? "TopMetal2" : "TopMetal1"}]
        if {$turn % 2 == 0} {
            lappend path {*}[half $octagon($turn) right $kind $layer $x_via]
        } else {
            lappend path {*}[half $octagon($turn) left $kind $layer $x_via]
        }
    }
    lappend path [list $x_lead $lead_start 0.0 lead $lead_layer]
    return $path
}

# one half turn as points; left runs up from the bottom, right runs down from the top. The
# first point carries the kind of the segment that reaches the half.
proc hoads::coupling::half {octagon side kind layer x_via} {
    dict with octagon {}
    if {$side eq "left"} {
        set points [list \
            [list [expr {-$end}] $bottom] [list [expr {-$bend}] $bottom] [list [expr {-$flat}] $lower] \
            [list [expr {-$flat}] $upper] [list [expr {-$bend}] $top] [list [expr {-$x_via}] $top]]
    } else {
        set points [list \
            [list $x_via $top] [list $bend $top] [list $flat $upper] [list $flat $lower] \
            [list $bend $bottom] [list $end $bottom]]
    }
    set result {}
    foreach point $points {
        set segment_kind [expr {$result eq {} ? $kind : "turn"}]
        set segment_layer [expr {$result eq {} ? $layer : "TopMetal2"}]
        lappend result [list {*}$point 0.0 $segment_kind $segment_layer]
    }
    return $result
}

# a placement {x y rotation mirror} as KLayout gives it: mirror about x first, then rotation in
# degrees, then the shift
proc hoads::coupling::place {path placement} {
    if {[llength $placement] != 4} {
        fail "placement \"$placement\" is not {x y rotation mirror}"
    }
    lassign $placement x y rotation mirror
    foreach {name value} [list x $x y $y rotation $rotation] {
        number $name $value
    }
    if {$mirror ni {0 1}} {
        fail "mirror \"$mirror\" is neither 0 nor 1"
    }
    set angle [expr {$rotation * acos(-1) / 180.0}]
    set cosine [expr {cos($angle)}]
    set sine [expr {sin($angle)}]
    set placed {}
    foreach point $path {
        lassign $point px py pz kind layer
        if {$mirror} {
            set py [expr {-$py}]
        }
        lappend placed [list [expr {$x + $cosine * $px - $sine * $py}] [expr {$y + $sine * $px + $cosine * $py}] \
            $pz $kind $layer]
    }
    return $placed
}

# segments {a b kind layer} of a path
proc hoads::coupling::segments {path} {
    set result {}
    for {set index 1} {$index < [llength $path]} {incr index} {
        set a [lindex $path [expr {$index - 1}]]
        set b [lindex $path $index]
        set from [lrange $a 0 2]
        set to [lrange $b 0 2]
        if {[length [difference $to $from]] < 1e-9} {
            continue
        }
        lappend result [list $from $to [lindex $b 3] [lindex $b 4]]
    }
    return $result
}

# Neumann sum of two paths, with the current from LA to LB in both
proc hoads::coupling::mutual {first second} {
    set sum 0.0
    foreach one [segments $first] {
        foreach other [segments $second] {
            set sum [expr {$sum + [filament_pair [lindex $one 0] [lindex $one 1] [lindex $other 0] [lindex $other 1]]}]
        }
    }
    return $sum
}

# self inductance of a straight bar of rectangular section, Grover's formula
proc hoads::coupling::bar {length width thickness} {
    set l [expr {$length * 1e-6}]
    set perimeter [expr {($width + $thickness) * 1e-6}]
    expr {2e-7 * $l * (log(2.0 * $l / $perimeter) + 0.5 + 0.2235 * $perimeter / $l)}
}

# self inductance of one spiral by the same sum: every segment as a bar of the track's width, every
# other pair as filaments (Greenhouse)
proc hoads::coupling::self {path w} {
    variable thickness
    set segments [segments $path]
    set sum 0.0
    foreach one $segments {
        lassign $one a b kind layer
        set sum [expr {$sum + [bar [length [difference $b $a]] $w [dict get $thickness $layer]]}]
    }
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $i] a b
            lassign [lindex $segments $j] c d
            set sum [expr {$sum + 2.0 * [filament_pair $a $b $c $d]}]
        }
    }
    return $sum
}

# second calculation: both spirals as magnetic dipoles

# moment per unit current, centroid and polar second moment per area of a path closed by the
# short gap between its feed ends, by Green's theorem over the polygon; the crossovers make
# the polygon cross itself, and the inner turns then count once for every turn around them
proc hoads::coupling::moments {path} {
    set points [lmap point $path {lrange $point 0 1}]
    lappend points [lindex $points 0]
    set area 0.0
    set first_x 0.0
    set first_y 0.0
    set second 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] x0 y0
        lassign [lindex $points $index] x1 y1
        set cross [expr {$x0 * $y1 - $x1 * $y0}]
        set area [expr {$area + $cross / 2.0}]
        set first_x [expr {$first_x + ($x0 + $x1) * $cross / 6.0}]
        set first_y [expr {$first_y + ($y0 + $y1) * $cross / 6.0}]
        set second [expr {$second + ($x0 * $x0 + $x0 * $x1 + $x1 * $x1 + $y0 * $y0 + $y0 * $y1 + $y1 * $y1) * $cross / 12.0}]
    }
    if {abs($area) < 1e-9} {
        fail "the path encloses no area"
    }
    set x [expr {$first_x / $area}]
    set y [expr {$first_y / $area}]
    list $area $x $y [expr {$second / $area - $x * $x - $y * $y}]
}

# Two coplanar loops far apart, with areas A1, A2 (signed, counterclockwise positive) and polar
# second moments q1, q2 per area: M = -mu0 A1 A2 / (4 pi r^3) * (1 + 9/4 (q1 + q2) / r^2). The
# correction is the mean of 1/r^3 over each loop's area, to second order.
proc hoads::coupling::dipole {first second} {
    lassign [moments $first] area1 x1 y1 q1
    lassign [moments $second] area2 x2 y2 q2
    set r [expr {hypot($x2 - $x1, $y2 - $y1)}]
    if {$r <= 0} {
        fail "the two loops share their centre"
    }
    set leading [expr {-1e-7 * $area1 * $area2 * 1e-24 / pow($r * 1e-6, 3)}]
    dict create distance $r area1 $area1 area2 $area2 leading $leading         corrected [expr {$leading * (1.0 + 2.25 * ($q1 + $q2) / ($r * $r))}]
}

# the path closed by the gap between its feed ends
proc hoads::coupling::closed {path} {
    set start [lindex $path 0]
    lappend path [lreplace $start 3 4 gap [lindex $start 4]]
}

# the block's spirals

# the inductor2 instances of the block's extracted netlist: name -> {nodes {LA LB sub} w s d turns}
# with w, s and d in um
proc hoads::coupling::netlist_spirals {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found [dict create]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^\.subckt distributed_lna\s} $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^X\S+\s.*\sinductor2(\s|$)} $line]} {
            continue
        }
        if {[string match +* [lindex $lines [expr {$index + 1}]]]} {
            fail "$path: the inductor2 line of [lindex $line 0] is continued, which is not read"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 4] ne "inductor2"} {
            fail "$path: inductor2 line not understood: $line"
        }
        set values [dict create]
        foreach word [lrange $words 5 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                fail "$path: parameter \"$word\" of [lindex $words 0] not understood"
            }
            dict set values $key $value
        }
        set spiral [dict create nodes [lrange $words 1 3]]
        foreach key {w s d} {
            if {![dict exists $values $key] || ![regexp {^([0-9.eE+-]+)u$} [dict get $values $key] -> number]} {
                fail "$path: [lindex $words 0] has no $key in um"
            }
            dict set spiral $key [number $key $number]
        }
        if {![dict exists $values nr_r] || ![string is integer -strict [dict get $values nr_r]]} {
            fail "$path: [lindex $words 0] has no whole nr_r"
        }
        dict set spiral turns [dict get $values nr_r]
        dict set spiral shunt 1
        if {[dict exists $values shunt]} {
            dict set spiral shunt [number shunt [dict get $values shunt]]
        }
        dict set spiral line $line
        dict set found [lindex $words 0] $spiral
    }
    if {![dict size $found]} {
        fail "$path holds no inductor2 in distributed_lna"
    }
    return $found
}

# placements written by layout/coupling.py: path -> {placement {x y rotation mirror} w s d turns}
proc hoads::coupling::placements {path} {
    set text [read_text $path]
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 9} {
            fail "$path: placement line not understood: $line"
        }
        lassign $line name x y rotation mirror w s d turns
        foreach {key value} [list x $x y $y rotation $rotation w $w s $s d $d turns $turns] {
            number "$key of $name" $value
        }
        dict set found $name [dict create placement [list $x $y $rotation $mirror] w $w s $s d $d turns $turns]
    }
    if {![dict size $found]} {
        fail "$path names no spiral"
    }
    return $found
}

# short name of a spiral, Lb1 from XLb1_XLine and Lg1 from Xgate_XLg1
proc hoads::coupling::short_name {name} {
    if {![regexp {(?:^|_)X(L[a-z]+[0-9]+)(?:_|$)} $name -> short]} {
        fail "no spiral name in $name"
    }
    return $short
}

# every spiral of the netlist with its placement: the GDS path starts with the block's instance
# that the netlist name starts with, and both give the same PCell parameters
proc hoads::coupling::spirals {netlist placed} {
    set spirals [dict create]
    dict for {name spiral} $netlist {
        set instance [lindex [split $name _] 0]
        set matches [lsearch -all -inline -glob [dict keys $placed] $instance/*]
        if {[llength $matches] != 1} {
            fail "$name: [llength $matches] placed inductor2 under $instance in the layout"
        }
        set place [dict get $placed [lindex $matches 0]]
        foreach key {w s d turns} {
            if {abs([dict get $place $key] - [dict get $spiral $key]) > 1e-6} {
                fail "$name: $key [dict get $spiral $key] in the netlist, [dict get $place $key] in the layout"
            }
        }
        set short [short_name $name]
        if {[dict exists $spirals $short]} {
            fail "two spirals are named $short"
        }
        set path [place [pcell_path {*}[dict values [dict filter $spiral key w s d turns]]] [dict get $place placement]]
        dict set spirals $short [dict merge $spiral [dict create name $name gds [lindex $matches 0] \
            placement [dict get $place placement] path $path \
            inductance [hoads::spiral::wheeler [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [dict get $spiral turns]]]]
    }
    return $spirals
}

# probe points of the centre lines: for every TopMetal2 turn segment, at a quarter, a half and three
# quarters of it, the centre and both sides 0.1 um inside the track's edges must be on the metal
# and both sides 0.1 um outside them must not; feed line centres must be on TopMetal1
proc hoads::coupling::probes {spirals} {
    set layers {TopMetal2 {134 0} TopMetal1 {126 0}}
    set probes {}
    dict for {short spiral} $spirals {
        set w [dict get $spiral w]
        set index 0
        foreach segment [segments [dict get $spiral path]] {
            lassign $segment a b kind layer
            incr index
            if {$kind ni {turn bar lead}} {
                continue
            }
            lassign [difference $b $a] ux uy
            set span [expr {hypot($ux, $uy)}]
            set normal [list [expr {-$uy / $span}] [expr {$ux / $span}]]
            set offsets [expr {$kind eq "lead" ? {0 1} : [list 0 1 [expr {$w / 2 - 0.1}] 1 [expr {0.1 - $w / 2}] 1 \
                [expr {$w / 2 + 0.1}] 0 [expr {-$w / 2 - 0.1}] 0]}]
            foreach fraction {0.25 0.5 0.75} {
                foreach {offset expected} $offsets {
                    set x [expr {[lindex $a 0] + $fraction * $ux + $offset * [lindex $normal 0]}]
                    set y [expr {[lindex $a 1] + $fraction * $uy + $offset * [lindex $normal 1]}]
                    lappend probes [list $short.$index.$fraction.$offset $expected {*}[dict get $layers $layer] \
                        [format %.4f $x] [format %.4f $y]]
                }
            }
        }
    }
    return $probes
}

# the probes that did not find what they expected, from the answers of layout/coupling.py
proc hoads::coupling::probe_misses {probes answers} {
    set found [dict create]
    foreach line [split [string trim $answers] \n] {
        if {[llength $line] != 2 || [lindex $line 1] ni {0 1}} {
            fail "probe answer not understood: $line"
        }
        dict set found {*}$line
    }
    set misses {}
    foreach probe $probes {
        lassign $probe name expected
        if {![dict exists $found $name]} {
            fail "no answer for probe $name"
        }
        if {[dict get $found $name] != $expected} {
            lappend misses $probe
        }
    }
    return $misses
}

# pairs

# named neighbours of the block's floorplan, across the channel and along each line
variable hoads::coupling::neighbours {
    {Ld1 Lb1} {Ld2 Lb2} {Ld3 Lb3} {Ld1 Ld2} {Ld2 Ld3} {Lb1 Lb2} {Lb2 Lb3} {Lb3 Lg1}
}

# M and k of every pair of spirals, each {first second mutual factor neighbour}, neighbours first
proc hoads::coupling::pairs {spirals} {
    variable neighbours
    foreach pair $neighbours {
        foreach short $pair {
            if {![dict exists $spirals $short]} {
                fail "the block has no spiral $short"
            }
        }
    }
    set names [dict keys $spirals]
    set named {}
    set others {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set first [lindex $names $i]
            set second [lindex $names $j]
            set mutual [mutual [dict get $spirals $first path] [dict get $spirals $second path]]
            set factor [expr {$mutual / sqrt([dict get $spirals $first inductance] * [dict get $spirals $second inductance])}]
            set neighbour [expr {[list $first $second] in $neighbours || [list $second $first] in $neighbours}]
            set row [list $first $second $mutual $factor $neighbour]
            if {$neighbour} {
                lappend named $row
            } else {
                lappend others $row
            }
        }
    }
    set order {}
    foreach pair $neighbours {
        set row [lsearch -inline -regexp $named "^([lindex $pair 0] [lindex $pair 1]|[lindex $pair 1] [lindex $pair 0]) "]
        lappend order [lreplace $row 0 1 {*}$pair]
    }
    concat $order [lsort -real -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 3]) < abs([lindex $b 3]) ? -1 : abs([lindex $a 3]) > abs([lindex $b 3])}}}} $others]
}

# the pairs that get a K element: every neighbour and every other above the least factor
proc hoads::coupling::coupled {pairs} {
    variable least_factor
    lmap pair $pairs {expr {[lindex $pair 4] || abs([lindex $pair 3]) > $least_factor ? $pair : [continue]}}
}

# coupled netlist

# the elements of one inductor2 instance as models/spiral.lib computes them, values in SI units
proc hoads::coupling::model_values {w s d turns shunt} {
    set w [expr {$w * 1e-6}]
    set s [expr {$s * 1e-6}]
    set d [expr {$d * 1e-6}]
    set pitch [expr {2 * ($s + $w + 10e-9)}]
    set outer [expr {$d + 2 * $w + ($turns - 1) * $pitch}]
    set average [expr {($outer + $d) / 2}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    set track [expr {3.3137085 * ($turns * ($d + $w) + $pitch * $turns * ($turns - 1) / 2.0)}]
    set depth [expr {sqrt(11e-3 * 3e-6 / (3.14159265 * 6e9 * 1.2566370614e-6))}]
    set skin [expr {3e-6 / ($depth * (1 - exp(-3e-6 / $depth)))}]
    set gap [expr {$s + 10e-9}]
    set pairs [expr {3.3137085 * (($turns - 1) * ($d + 2 * $w + $gap) + $pitch * ($turns - 1) * ($turns - 2) / 2.0)}]
    set annulus [expr {0.82842712 * ($outer * $outer - $d * $d)}]
    set rims [expr {3.3137085 * ($outer + $d)}]
    dict create \
        oxide [expr {$shunt * (3.233e-6 * $annulus + 31.175e-12 * $rims) / 2}] \
        substrate_r [expr {0.5 / $outer}] \
        substrate_c [expr {11.9 * 8.8541878e-12 * $outer}] \
        inductance [expr {2.25 * 1.2566370614e-6 * $turns * $turns * $average / (1 + 3.55 * $fill)}] \
        resistance [expr {11e-3 * $track / $w * $skin}] \
        capacitance [expr {227.323e-18 / ($gap + 1.893e-6) * $pairs / ($turns * $turns)
            + 12.965e-6 * 3 * ($turns - 1) * $w * $w}]
}

# The block's netlist with every inductor2 written out in place as the elements of the model and
# its two shunt branches, and one K element for each coupled pair. The dot of every
# L is at LA, which is the sense of the Neumann sum, so k keeps its sign.
proc hoads::coupling::expand {text spirals pairs} {
    set names [dict create]
    dict for {short spiral} $spirals {
        dict set names [dict get $spiral name] $short
    }
    set lines {}
    set written {}
    foreach line [split $text \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {![dict exists $names $name] || ![regexp {\sinductor2(\s|$)} $line]} {
            lappend lines $line
            continue
        }
        set spiral [dict get $spirals [dict get $names $name]]
        if {[dict get $spiral line] ne $line} {
            fail "$name is not the line that the spirals were read from"
        }
        lassign [dict get $spiral nodes] la lb sub
        dict with spiral {}
        set values [model_values $w $s $d $turns $shunt]
        lappend lines "* $name written out from: $line" \
            [format "L_%s %s %s_mid %.12g" $name $la $name [dict get $values inductance]] \
            [format "R_%s %s_mid %s r=%.12g tc1=3.8m" $name $name $lb [dict get $values resistance]] \
            [format "C_%s %s %s %.12g" $name $la $lb [dict get $values capacitance]]
        foreach end {A B} node [list $la $lb] {
            lappend lines \
                [format "C_%s_%s1 %s %s_%s_body %.12g" $name $end $node $name $end [dict get $values oxide]] \
                [format "R_%s_%s1 %s_%s_body %s %.12g" $name $end $name $end $sub [dict get $values substrate_r]] \
                [format "C_%s_%s2 %s_%s_body %s %.12g" $name $end $name $end $sub [dict get $values substrate_c]]
        }
        lappend written $name
    }
    if {[llength $written] != [dict size $spirals]} {
        fail "[expr {[dict size $spirals] - [llength $written]}] spirals were not found in the netlist"
    }
    set couplings {}
    foreach pair $pairs {
        lassign $pair first second mutual factor
        lappend couplings [format "K_%s_%s L_%s L_%s %.6f" $first $second \
            [dict get $spirals $first name] [dict get $spirals $second name] $factor]
    }
    set text [join $lines \n]
    if {[llength $couplings]} {
        set marker "\n.ends distributed_lna"
        set at [string first $marker $text]
        if {$at < 0} {
            fail "the netlist has no end of distributed_lna"
        }
        set text "[string range $text 0 $at]* mutual inductance of the spirals, hoads coupling\n[join $couplings \n][string range $text $at end]"
    }
    return $text
}

# stability benches with and without the K elements

# the runs' deck: the kit's corner libraries as signoff writes them, then the bench's own lines
proc hoads::coupling::bench_deck {kit spiral netlist bench corner temperature supply title} {
    set models [file join $kit libs.tech ngspice models]
    if {![file readable $bench]} {
        fail "cannot read $bench"
    }
    set channel [open $bench]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$end < 0} {
        fail "$bench has no .end"
    }
    dict with corner {}

    # The kit's diode library has no cross corners, so sf and fs take dio_tt, as signoff does.
    set diode [expr {$process in {tt ss ff} ? $process : "tt"}]
    join [list \
        "* $title" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".lib [file join $models cornerHBT.lib] hbt_$hbt" \
        ".lib [file join $models cornerDIO.lib] dio_$diode" \
        ".include [file join $models sg13g2_bondpad.lib]" \
        ".option seed=1" \
        ".temp $temperature" \
        ".param vdd=$supply" \
        ".include $spiral" \
        ".include $netlist" \
        {*}[lrange $lines 0 [expr {$end - 1}]] \
        ".end" ""] \n
}

# every run of both benches at every corner, temperature and supply, with both netlists; returns
# rows {variant bench corner temperature supply mu_min ring_decay_db}
proc hoads::coupling::stability {root kit folder variants benches corners temperatures supplies} {
    set jobs {}
    foreach {variant netlist} $variants {
        foreach bench $benches {
            foreach corner $corners {
                foreach temperature $temperatures {
                    foreach supply $supplies {
                        set name [dict get $corner name]
                        set run [file join $folder $variant $bench ${name}_${temperature}_$supply]
                        file delete -force $run
                        file mkdir $run
                        hoads::write_file [file join $run deck.sp] [bench_deck $kit [file join $root models spiral.lib] \
                            [file normalize $netlist] [file join $root benches $bench.sp] $corner $temperature $supply \
                            "$bench of distributed_lna, $variant, corner $name, $temperature C, $supply V"]
                        lappend jobs $run [list $variant $bench $name $temperature $supply $netlist]
                    }
                }
            }
        }
    }
    set errors [hoads::simulate::run $kit [dict keys $jobs]]
    set rows {}
    dict for {run job} $jobs {
        if {[dict get $errors $run] ne ""} {
            fail "[dict get $errors $run] ($run)"
        }
        if {[catch {exec tclsh [file join $root benches figures.tcl] stability $run [lindex $job 5] 2>@1} output]} {
            fail "figures of $run: $output"
        }
        set values {}
        foreach name {mu_min ring_decay_db} {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                fail "$run: no $name in the figures"
            }
            lappend values $value
        }
        lappend rows [list {*}[lrange $job 0 4] {*}$values]
    }
    return $rows
}

# worst mu_min and ring_decay_db of each variant and bench, with where they fell
proc hoads::coupling::worst {rows} {
    set worst [dict create]
    foreach row $rows {
        lassign $row variant bench corner temperature supply mu ring
        set key [list $bench $variant]
        if {![dict exists $worst $key]} {
            dict set worst $key [dict create mu $mu mu_at [list $corner $temperature $supply] ring $ring \
                ring_at [list $corner $temperature $supply]]
            continue
        }
        if {$mu < [dict get $worst $key mu]} {
            dict set worst $key mu $mu
            dict set worst $key mu_at [list $corner $temperature $supply]
        }
        if {$ring < [dict get $worst $key ring]} {
            dict set worst $key ring $ring
            dict set worst $key ring_at [list $corner $temperature $supply]
        }
    }
    return $worst
}

# the whole calculation

proc hoads::coupling::klayout {arguments} {
    if {[catch {exec klayout -zz -r {*}$arguments 2>@1} output]} {
        fail "klayout: $output"
    }
}

proc hoads::coupling::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# pairs, the self inductance check and the dipole check from the built block; with stability
# also the expansion check and the bench runs
proc hoads::coupling::run {root kit build stability} {
    set folder [file join $root build coupling]
    file mkdir $folder
    set gds [file join $build gds distributed_lna.gds]
    set netlist [file join $build extract distributed_lna.spice]
    read_text $gds
    set text [read_text $netlist]

    # placements and centre lines on the drawn metal
    set placed_path [file join $folder placements.txt]
    klayout [list [file join $root layout coupling.py] -rd gds=$gds -rd out=$placed_path]
    set spirals [spirals [netlist_spirals $netlist] [placements $placed_path]]
    set probes [probes $spirals]
    hoads::write_file [file join $folder probes.txt] [join [lmap probe $probes {join [lreplace $probe 1 1]}] \n]\n
    set answers [file join $folder answers.txt]
    klayout [list [file join $root layout coupling.py] -rd gds=$gds -rd out=$answers -rd probes=[file join $folder probes.txt]]
    set misses [probe_misses $probes [read_text $answers]]
    if {[llength $misses]} {
        fail "[llength $misses] of [llength $probes] centre line probes miss the drawn metal, first [lindex $misses 0]"
    }

    set pairs [pairs $spirals]
    set result [dict create probes [llength $probes] pairs $pairs coupled [coupled $pairs]]

    # self inductance of each drawn spiral against the modified Wheeler figure
    set self {}
    set seen {}
    dict for {short spiral} $spirals {
        set key [lmap name {w s d turns} {dict get $spiral $name}]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lappend self [list $short {*}$key [self [dict get $spiral path] [dict get $spiral w]] [dict get $spiral inductance]]
    }
    dict set result self $self

    # dipole check, same and opposite sense
    set checks {}
    foreach {first second} {Ld1 Ld3 Ld1 Lb3} {
        set one [dict get $spirals $first path]
        set other [dict get $spirals $second path]
        set dipole [dipole $one $other]
        lappend checks [list $first $second [dict get $dipole distance] [mutual $one $other] \
            [mutual [closed $one] [closed $other]] [dict get $dipole leading] [dict get $dipole corrected]]
    }
    dict set result checks $checks

    if {!$stability} {
        return $result
    }

    # written-out netlist without K against the block, then with K
    set plain [file join $folder plain.spice]
    set coupled_path [file join $folder coupled.spice]
    hoads::write_file $plain [expand $text $spirals {}]
    hoads::write_file $coupled_path [expand $text $spirals [dict get $result coupled]]
    set spiral_lib [file join $root models spiral.lib]
    set block [hoads::touchstone::simulate $kit [file join $folder touchstone block] $netlist $spiral_lib]
    set written [hoads::touchstone::simulate $kit [file join $folder touchstone plain] $plain $spiral_lib]
    set with_k [hoads::touchstone::simulate $kit [file join $folder touchstone coupled] $coupled_path $spiral_lib]
    set expansion [difference_s [read_text $block] [read_text $written]]
    if {$expansion > 1e-4} {
        fail "the written-out netlist differs from the block by $expansion in S"
    }
    dict set result expansion $expansion
    dict set result k_change [difference_s [read_text $block] [read_text $with_k]]

    set corners [hoads::spec::corners [file join $root signoff distributed_lna.limits.toml]]
    dict set result stability [stability $root $kit [file join $folder runs] \
        [list without $netlist with $coupled_path] {stability stability_lead} $corners {-40 27 125} {1.8 2.0 2.2}]
    return $result
}

# largest magnitude of the difference of any S-parameter between two Touchstone files of the
# same sweep
proc hoads::coupling::difference_s {first second} {
    set rows {}
    foreach text [list $first $second] {
        set data {}
        foreach line [split $text \n] {
            if {$line eq "" || [string match {[!#]*} $line]} {
                continue
            }
            if {[llength $line] != 9} {
                fail "Touchstone line not understood: $line"
            }
            lappend data $line
        }
        lappend rows $data
    }
    lassign $rows one other
    if {![llength $one] || [llength $one] != [llength $other]} {
        fail "the two Touchstone files hold different sweeps"
    }
    set largest 0.0
    foreach a $one b $other {
        if {[lindex $a 0] != [lindex $b 0]} {
            fail "the two Touchstone files hold different frequencies"
        }
        foreach index {1 3 5 7} {
            set real [expr {[lindex $a $index] - [lindex $b $index]}]
            set imaginary [expr {[lindex $a $index+1] - [lindex $b $index+1]}]
            set largest [expr {max($largest, hypot($real, $imaginary))}]
        }
    }
    return $largest
}

# record

# the committed record, M and L in pH and nH
proc hoads::coupling::file_text {result label command} {
    set record [dict create label $label command $command probes [dict get $result probes]]
    set coupled [dict get $result coupled]
    dict set record pairs [lmap pair $coupled {
        lassign $pair first second mutual factor
        list $first $second [format %.3f [expr {$mutual * 1e12}]] [format %.5f $factor]
    }]
    set largest {}
    foreach pair [dict get $result pairs] {
        if {$pair ni $coupled && ($largest eq {} || abs([lindex $pair 3]) > abs([lindex $largest 3]))} {
            set largest $pair
        }
    }
    if {$largest ne {}} {
        lassign $largest first second mutual factor
        dict set record largest_left_out [list $first $second [format %.3f [expr {$mutual * 1e12}]] [format %.5f $factor]]
    }
    dict set record self [lmap row [dict get $result self] {
        lassign $row short w s d turns sum wheeler
        list $short $w $s $d $turns [format %.4f [expr {$sum * 1e9}]] [format %.4f [expr {$wheeler * 1e9}]]
    }]
    dict set record checks [lmap row [dict get $result checks] {
        lassign $row first second distance open closed leading corrected
        list $first $second [format %.1f $distance] {*}[lmap value [list $open $closed $leading $corrected] {
            format %.4f [expr {$value * 1e12}]}]
    }]
    if {[dict exists $result stability]} {
        dict set record expansion [format %.2g [dict get $result expansion]]
        dict set record k_change [format %.3g [dict get $result k_change]]
        dict set record stability [lmap row [dict get $result stability] {
            lassign $row variant bench corner temperature supply mu ring
            list $variant $bench $corner $temperature $supply [format %.5f $mu] [format %.3f $ring]
        }]
    }
    set lines [list "# generated by $command; run make coupling again after a change of the block layout"]
    lappend lines "set coupling {"
    dict for {key value} $record {
        if {$key in {pairs self checks stability}} {
            lappend lines "    $key {"
            foreach row $value {
                lappend lines "        [list $row]"
            }
            lappend lines "    }"
        } else {
            lappend lines "    $key [list $value]"
        }
    }
    lappend lines "}" ""
    join $lines \n
}

proc hoads::coupling::record {path} {
    set text [read_text $path]
    set child [interp create -safe]
    set status [catch {interp eval $child $text} message]
    if {!$status && ![interp eval $child {info exists coupling}]} {
        set status 1
        set message "no variable coupling"
    }
    if {!$status} {
        set coupling [interp eval $child {set coupling}]
    }
    interp delete $child
    if {$status} {
        fail "$path does not set coupling: $message"
    }
    if {[catch {dict size $coupling}]} {
        fail "$path: coupling is not a dict"
    }
    foreach key {label command pairs self checks} {
        if {![dict exists $coupling $key]} {
            fail "$path: coupling has no $key"
        }
    }
    foreach pair [dict get $coupling pairs] {
        if {[llength $pair] != 4 || ![string is double -strict [lindex $pair 2]]
                || ![string is double -strict [lindex $pair 3]] || abs([lindex $pair 3]) >= 1} {
            fail "$path: pair \"$pair\" is not {first second M/pH k}"
        }
    }
    return $coupling
}

# markdown lines for the sizing report
proc hoads::coupling::report {path} {
    set coupling [record $path]
    set lines [list "## Mutual inductance of the spirals" "" \
        "The spirals' mutual inductance is a Neumann sum over the centre lines of their drawn turns,\
        with the current from LA to LB in both, so a negative M opposes the dot convention of the K\
        element. The model's own L gives k. The figures come from [dict get $coupling label]\
        ([dict get $coupling command])." ""]
    lappend lines "| pair | M (pH) | k |" "| --- | --- | --- |"
    foreach pair [dict get $coupling pairs] {
        lassign $pair first second mutual factor
        lappend lines "| $first, $second | $mutual | $factor |"
    }
    if {[dict exists $coupling largest_left_out]} {
        lassign [dict get $coupling largest_left_out] first second mutual factor
        lappend lines "" "Of the pairs left out, $first and $second couple most, with k $factor."
    }
    if {[dict exists $coupling stability]} {
        set worst [worst [dict get $coupling stability]]
        lappend lines "" "| bench | K | least mu_min | at | least ring_decay_db | at |" "| --- | --- | --- | --- | --- | --- |"
        dict for {key value} $worst {
            lassign $key bench variant
            lappend lines [format "| %s | %s | %s | %s | %s | %s |" $bench $variant [dict get $value mu] \
                [join [dict get $value mu_at] {, }] [dict get $value ring] [join [dict get $value ring_at] {, }]]
        }
    } else {
        lappend lines "" "The stability benches were not run with these couplings."
    }
    return $lines
}
