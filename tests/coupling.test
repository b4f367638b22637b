package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests coupling]
file mkdir $rundir
configure {*}$argv

foreach library {files spiral coupling} {
    source [file join $root lib hoads $library.tcl]
}
source [file join $root tests ngspice.tcl]
set cases [file join $root tests cases coupling]
set env(OMP_NUM_THREADS) 1

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

# Grover's closed forms, mu0/4pi in H/m and lengths in um
proc parallel {length distance} {
    set ratio [expr {$length / $distance}]
    expr {2e-7 * $length * 1e-6 * (log($ratio + sqrt(1 + $ratio * $ratio)) - sqrt(1 + 1 / ($ratio * $ratio)) + 1 / $ratio)}
}

proc collinear {first second gap} {
    set f {{x} {expr {$x > 0 ? $x * log($x) : 0.0}}}
    expr {1e-7 * 1e-6 * ([apply $f [expr {$first + $second + $gap}]] - [apply $f [expr {$first + $gap}]]
        - [apply $f [expr {$second + $gap}]] + [apply $f $gap])}
}

proc spiral_at {w s d turns x y mirror} {
    hoads::coupling::place [hoads::coupling::pcell_path $w $s $d $turns] [list $x $y 0 $mirror]
}

proc block_spirals {placements} {
    global cases
    hoads::coupling::spirals [hoads::coupling::netlist_spirals [file join $cases block.spice]] \
        [hoads::coupling::placements [file join $cases $placements]]
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# filaments

test coupling-parallel {two parallel filaments side by side match the closed form} -body {
    set sum [hoads::coupling::filament_pair {0 0 0} {100 0 0} {0 10 0} {100 10 0}]
    expr {[relative $sum [parallel 100.0 10.0]] < 1e-9}
} -result 1

test coupling-antiparallel {a filament run the other way turns the sign} -body {
    set sum [hoads::coupling::filament_pair {0 0 0} {100 0 0} {100 10 0} {0 10 0}]
    expr {[relative $sum [expr {-[parallel 100.0 10.0]}]] < 1e-9}
} -result 1

test coupling-collinear {two filaments on one line with a gap match the closed form} -body {
    set sum [hoads::coupling::filament_pair {0 0 0} {40 0 0} {45 0 0} {105 0 0}]
    expr {[relative $sum [collinear 40.0 60.0 5.0]] < 1e-9}
} -result 1

test coupling-perpendicular {perpendicular filaments do not couple} -body {
    hoads::coupling::filament_pair {0 0 0} {50 0 0} {60 -20 0} {60 30 0}
} -result 0.0

test coupling-touching {filaments that overlap on one line fail} -body {
    hoads::coupling::filament_pair {0 0 0} {40 0 0} {20 0 0} {60 0 0}
} -returnCodes error -match glob -result {coupling: two filaments touch*}

test coupling-no-length {a filament of no length fails} -body {
    hoads::coupling::filament_pair {0 0 0} {0 0 0} {0 10 0} {10 10 0}
} -returnCodes error -result {coupling: a filament has no length}

# spirals

test coupling-drawn-extent {the outer turn's centre line lies half a track inside the drawn TopMetal2 of line_half} -body {
    # TopMetal2 of line_half_inductor2_line_half spans x -55.765 to 55.765 um and y 30 to 141.53 um
    # in the build of 4b3fa79
    set xs [lmap point [hoads::coupling::pcell_path 8 2.1 75.31 2] {expr {[lindex $point 3] eq "turn" ? [lindex $point 0] : [continue]}}]
    set ys [lmap point [hoads::coupling::pcell_path 8 2.1 75.31 2] {expr {[lindex $point 3] eq "turn" ? [lindex $point 1] : [continue]}}]
    list [format %.3f [tcl::mathfunc::min {*}$xs]] [format %.3f [tcl::mathfunc::max {*}$xs]] \
        [format %.3f [tcl::mathfunc::min {*}$ys]] [format %.3f [tcl::mathfunc::max {*}$ys]]
} -result {-51.765 51.765 34.000 137.530}

test coupling-side-by-side {coplanar spirals side by side with the same sense couple negatively} -body {
    set sum [hoads::coupling::mutual [spiral_at 8 2.1 75.31 2 0 0 0] [spiral_at 8 2.1 75.31 2 200 0 0]]
    expr {$sum < 0}
} -result 1

test coupling-mirrored {a spiral mirrored about x turns the sign} -body {
    set upright [hoads::coupling::mutual [spiral_at 8 2.1 75.31 2 0 0 0] [spiral_at 8 2.1 75.31 2 200 0 0]]
    # turned about y = 85.765, the middle of its turns, the mirrored spiral covers the same ground
    set mirrored [hoads::coupling::mutual [spiral_at 8 2.1 75.31 2 0 0 0] [spiral_at 8 2.1 75.31 2 200 171.53 1]]
    list [expr {$mirrored > 0}] [expr {[relative $mirrored [expr {-$upright}]] < 0.2}]
} -result {1 1}

test coupling-dipole {far apart, the closed paths' sum agrees with two dipoles within 1 %} -body {
    set one [hoads::coupling::closed [spiral_at 8 2.1 75.31 2 0 0 0]]
    set other [hoads::coupling::closed [spiral_at 12 2.1 144.59 2 600 0 0]]
    set dipole [hoads::coupling::dipole $one $other]
    set sum [hoads::coupling::mutual $one $other]
    list [expr {$sum < 0}] [expr {[relative $sum [dict get $dipole corrected]] < 0.01}]
} -result {1 1}

test coupling-symmetry {unequal spirals give the same M in both orders} -body {
    set small [spiral_at 8 2.1 75.31 2 0 0 0]
    set large [spiral_at 12 2.1 144.59 2 240 -30 1]
    set forward [hoads::coupling::mutual $small $large]
    set backward [hoads::coupling::mutual $large $small]
    expr {[relative $forward $backward] < 1e-9}
} -result 1

test coupling-self {the self inductance by the sum lies within 10 % of the modified Wheeler figure} -body {
    set sum [hoads::coupling::self [hoads::coupling::pcell_path 8 2.1 75.31 2] 8]
    expr {[relative $sum [hoads::spiral::wheeler 8 2.1 75.31 2]] < 0.1}
} -result 1

test coupling-below-minimum {a diameter below the PCell minimum fails} -body {
    hoads::coupling::pcell_path 8 2.1 [expr {[hoads::spiral::minimum_diameter 8 2.1 2] - 0.02}] 2
} -returnCodes error -match glob -result {*below the PCell minimum*}

test coupling-three-turns {every turn of a three-turn spiral runs the same way round} -body {
    set path [hoads::coupling::pcell_path 8 2.1 130 3]
    lassign [hoads::coupling::moments [hoads::coupling::closed $path]] area
    set single [lindex [hoads::coupling::moments [hoads::coupling::closed [hoads::coupling::pcell_path 8 2.1 130 1]]] 0]
    list [expr {$area < 0}] [expr {abs($area) > 3 * abs($single)}]
} -result {1 1}

# pairs

test coupling-least-factor {a pair just past the least factor is coupled and one just short of it is not} -body {
    lmap pair [hoads::coupling::coupled {{La Lb 1e-12 0.00501 0} {La Lc 1e-12 -0.00499 0} {Lb Lc 1e-13 0.001 1}}] {
        lrange $pair 0 1
    }
} -result {{La Lb} {Lb Lc}}

test coupling-block {the spirals of a block are read, matched with their placements and named} -body {
    set spirals [block_spirals placements.txt]
    list [dict keys $spirals] [dict get $spirals Ld2 gds] [dict get $spirals Ld2 nodes]
} -result {{Ld1 Ld2} XLd2/ind {d1 out vss}}

test coupling-short-name {short names of the line and termination spirals} -body {
    list [hoads::coupling::short_name XLb3_XLine] [hoads::coupling::short_name Xgate_XLg1]
} -result {Lb3 Lg1}

test coupling-other-parameters {a placement with other PCell parameters than the netlist fails} -body {
    block_spirals placements_other.txt
} -returnCodes error -match glob -result {coupling: XLd1_XLine: d 75.31 in the netlist, 80.0* in the layout}

test coupling-missing-neighbour {a block without a named neighbour gives no pairs} -body {
    hoads::coupling::pairs [block_spirals placements.txt]
} -returnCodes error -result {coupling: the block has no spiral Lb1}

# missing and garbled input

test coupling-no-placements {a missing placement file fails} -body {
    hoads::coupling::placements [file join $cases nothing.txt]
} -returnCodes error -match glob -result {coupling: cannot read *nothing.txt}

test coupling-garbled-placements {a placement line without its turns fails} -body {
    hoads::coupling::placements [file join $cases placements_garbled.txt]
} -returnCodes error -match glob -result {coupling: *placement line not understood*}

test coupling-no-spiral {a netlist without spirals fails} -body {
    hoads::coupling::netlist_spirals [file join $cases no_spiral.spice]
} -returnCodes error -match glob -result {coupling: *holds no inductor2*}

test coupling-garbled-spiral {a spiral without its diameter fails} -body {
    hoads::coupling::netlist_spirals [file join $cases garbled_spiral.spice]
} -returnCodes error -match glob -result {coupling: *has no d in um}

test coupling-garbled-probes {a probe answer that is no 0 or 1 fails} -body {
    hoads::coupling::probe_misses {{Ld1.1.0.5.0 1 134 0 0 0}} "Ld1.1.0.5.0 yes\n"
} -returnCodes error -match glob -result {coupling: probe answer not understood*}

test coupling-missing-probe {a probe without an answer fails} -body {
    hoads::coupling::probe_misses {{Ld1.1.0.5.0 1 134 0 0 0}} "Ld1.2.0.5.0 1\n"
} -returnCodes error -result {coupling: no answer for probe Ld1.1.0.5.0}

test coupling-garbled-record {a record whose pairs are no list of pairs fails} -body {
    hoads::coupling::report [file join $cases garbled_record.tcl]
} -returnCodes error -match glob -result {coupling: *is not {first second M/pH k}}

test coupling-no-record {a missing record fails} -body {
    hoads::coupling::report [file join $cases nothing.tcl]
} -returnCodes error -match glob -result {coupling: cannot read *}

test coupling-garbled-placement {a mirror flag other than 0 or 1 fails} -body {
    hoads::coupling::place {{0 0 0 turn TopMetal2}} {0 0 0 2}
} -returnCodes error -result {coupling: mirror "2" is neither 0 nor 1}

# bench decks

test coupling-bench-deck {a cross corner takes the typical diode section, and the bench's own title and end are replaced} -body {
    set deck [hoads::coupling::bench_deck /kit spiral.lib block.spice [file join $cases bench.sp] \
        {name slow_low_res process sf hbt wcs res bcs cap wcs} -40 1.8 "a title"]
    list [lsearch -inline -glob [split $deck \n] {*cornerDIO.lib*}] [lindex [split $deck \n] 0] \
        [llength [lsearch -all [split $deck \n] .end]] [lsearch -inline [split $deck \n] {.param vdd=1.8}]
} -result {{.lib /kit/libs.tech/ngspice/models/cornerDIO.lib dio_tt} {* a title} 1 {.param vdd=1.8}}

test coupling-bench-no-end {a bench without .end fails} -body {
    hoads::coupling::bench_deck /kit spiral.lib block.spice [file join $cases bench_no_end.sp] \
        {name typical process tt hbt typ res typ cap typ} 27 2.0 "a title"
} -returnCodes error -match glob -result {coupling: *has no .end}

# netlist written out, with ngspice

proc two_port {name netlist} {
    global root
    set output [run_deck $name [format {* block two-port, %s
.include %s
.include %s
Xdut in out vcc 0 distributed_lna
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
sp lin 12 1g 12g
wrdata @OUTPUT@ s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end} $name [file join $root models spiral.lib] $netlist]]
    read_table $output 9
}

proc largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        foreach index {1 3 5 7} {
            set largest [expr {max($largest, hypot([lindex $a $index] - [lindex $b $index],
                [lindex $a $index+1] - [lindex $b $index+1]))}]
        }
    }
    return $largest
}

test coupling-written-out {the spirals written out as elements give the block's S-parameters} -body {
    set spirals [block_spirals placements.txt]
    set path [file join $rundir written.spice]
    hoads::write_file $path [hoads::coupling::expand [text_of [file join $cases block.spice]] $spirals {}]
    expr {[largest_difference [two_port block [file join $cases block.spice]] [two_port written $path]] < 1e-9}
} -result 1

test coupling-k-line {a coupled pair adds one K line between the two L elements, with the sign of M} -body {
    set spirals [block_spirals placements.txt]
    lsearch -all -inline -glob [split [hoads::coupling::expand [text_of [file join $cases block.spice]] $spirals \
        {{Ld1 Ld2 -6.8e-12 -0.00772 1}}] \n] K*
} -result {{K_Ld1_Ld2 L_XLd1_XLine L_XLd2_XLine -0.007720}}

test coupling-negative-k {ngspice takes a negative k as a mutual inductance against the dots} -body {
    set output [run_deck negative_k {* negative k
I1 0 a ac 1
L1 a 0 1n
L2 b 0 1n
R2 b 0 1meg
K1 L1 L2 -0.5
.control
ac lin 1 1g 1g
let ratio = real(v(b) / v(a))
wrdata @OUTPUT@ ratio
.endc
.end}]
    format %.3f [lindex [lindex [read_table $output 2] 0] 1]
} -result -0.500

cleanupTests
