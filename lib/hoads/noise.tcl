package require Tcl 8.6
package provide hoads::noise 0.1

# The noise figure at one point split by device group: ngspice's .noise with a summary at every
# frequency writes each device's share of the output noise, and each group's share of the excess
# noise factor F - 1 is averaged over the band.

namespace eval hoads::noise {
    variable boltzmann 1.380649e-23
    # the shares of all devices must add up to the total output noise within this share
    variable sum_tolerance 1e-3
    # the groups of the block by instance name after xdut., first match wins; a device that no
    # pattern names is its own group, under its name
    variable groups {
        {^xbias} {bias}
        {^xcell1_\d+_xq1\.} {section 1, common-emitter HBT}
        {^xcell1_\d+_xq2\.} {section 1, common-base HBT}
        {^xcell2_\d+_xq1\.} {section 2, common-emitter HBT}
        {^xcell2_\d+_xq2\.} {section 2, common-base HBT}
        {^xgate_xrg1\.} {Rg1}
        {^xgate_xrg2\.} {Rg2}
        {^r?xgate_xlg1} {Lg1}
        {^xgate} {decoupling after Rg2}
        {^r?xrdi} {resistor across Lb1}
        {^xcpd\d+_xr\.} {resistors under the collector padding}
        {^r?xlb\d} {base line spirals}
        {^r?xld\d} {collector line spirals}
        {^xfeed_xrd\.} {Rd}
        {^xfeed} {supply damping and decoupling}
        {^rw\d+$} {wiring}
        {^(xcin|xcout|xcpb\d+|xcpd\d+_xc|xcdi)} {capacitors}
    }
}

proc hoads::noise::fail {message} {
    return -level 2 -code error -errorcode {HOADS NOISE} "noise: $message"
}

# an ngspice ASCII raw file: {names rows}, each row the values of one point in the names' order
proc hoads::noise::raw {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^No\. Variables: *(\d+)$} $text -> count] || ![regexp -line {^No\. Points: *(\d+)$} $text -> points]} {
        fail "$path has no variable or point count"
    }
    set start [string first "\nVariables:\n" $text]
    set values [string first "\nValues:\n" $text]
    if {$start < 0 || $values < 0} {
        fail "$path has no variables or values"
    }
    set names {}
    foreach line [lrange [split [string range $text $start+12 $values-1] \n] 0 end] {
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            fail "$path: variable line '$line' is garbled"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        fail "$path lists [llength $names] variables, not $count"
    }
    set tokens [regexp -all -inline {\S+} [string range $text $values+9 end]]
    if {[llength $tokens] != $points * ($count + 1)} {
        fail "$path holds [llength $tokens] values, not $points points of $count variables and an index"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set at [expr {$point * ($count + 1)}]
        if {[lindex $tokens $at] != $point} {
            fail "$path: point $point is garbled"
        }
        set row [lrange $tokens $at+1 [expr {$at + $count}]]
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "$path: $value at point $point is no number"
            }
        }
        lappend rows $row
    }
    list $names $rows
}

# the devices' own totals: every onoise_ vector of which no other is a prefix followed by _ or a
# space, as ngspice names each generator of a device after the device's total
proc hoads::noise::totals {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    foreach name [lsort -unique [lsearch -all -inline -glob $names onoise_*]] {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach at [regexp -all -indices -inline {[_ ]} $name] {
            set prefix [string range $name 0 [expr {[lindex $at 0] - 1}]]
            if {$prefix ne "onoise" && [dict exists $known $prefix]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend devices $name
        }
    }
    return $devices
}

# the group of a device total: onoise_KIND.xdut.INSTANCE...
proc hoads::noise::group {name} {
    variable groups
    if {![regexp {^onoise_[a-z]+\.xdut\.(.+)$} $name -> instance]} {
        fail "$name is no device of the block"
    }
    foreach {pattern label} $groups {
        if {[regexp $pattern $instance]} {
            return $label
        }
    }
    return $instance
}

# {nf factor groups}: the mean NF in dB from low to high, the mean noise factor F, and for each
# group the mean of its share of F - 1 over those points, largest first. The shares of the devices
# must add up to the output noise at every point.
proc hoads::noise::split_figure {raw low high {source 50.0}} {
    variable boltzmann
    variable sum_tolerance
    lassign $raw names rows
    foreach needed {frequency inoise_spectrum onoise_spectrum} {
        if {$needed ni $names} {
            fail "the noise run has no vector $needed"
        }
    }
    set frequency [lsearch -exact $names frequency]
    set input [lsearch -exact $names inoise_spectrum]
    set output [lsearch -exact $names onoise_spectrum]
    set devices [totals $names]
    if {![llength $devices]} {
        fail "the noise run has no device contribution: run .noise with a summary at every point"
    }
    set members [dict create]
    foreach device $devices {
        dict lappend members [group $device] [lsearch -exact $names $device]
    }
    set sums [dict create]
    set nfs {}
    set factors {}
    foreach row $rows {
        set f [lindex $row $frequency]
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} {
            continue
        }
        set total [expr {[lindex $row $output] ** 2}]
        if {$total <= 0} {
            fail "no output noise at [format %g $f] Hz"
        }
        set excess [expr {[lindex $row $input] ** 2 / (4.0 * $boltzmann * 290.0 * $source)}]
        lappend nfs [expr {10.0 * log10(1.0 + $excess)}]
        lappend factors [expr {1.0 + $excess}]
        set added 0.0
        dict for {label indices} $members {
            set part 0.0
            foreach index $indices {
                set part [expr {$part + [lindex $row $index] ** 2}]
            }
            set added [expr {$added + $part}]
            dict set sums $label [expr {([dict exists $sums $label] ? [dict get $sums $label] : 0.0) + $part / $total * $excess}]
        }
        if {abs($added / $total - 1.0) > $sum_tolerance} {
            fail "the devices' noise adds up to [format %.4f [expr {$added / $total}]] of the output noise at [format %g $f] Hz"
        }
    }
    if {[llength $nfs] < 2} {
        fail "fewer than two points from [format %g $low] to [format %g $high] Hz"
    }
    set count [llength $nfs]
    set groups {}
    dict for {label sum} $sums {
        lappend groups [list $label [expr {$sum / $count}]]
    }
    list [expr {[tcl::mathop::+ {*}$nfs] / $count}] [expr {[tcl::mathop::+ {*}$factors] / $count}] \
        [lsort -real -decreasing -index 1 $groups]
}

# the deck: the noise bench's circuit at one corner and point, a summary at every frequency, and
# the noise vectors written as an ASCII raw file
proc hoads::noise::deck {kit netlist model corner temperature supply low high points} {
    dict with corner {}
    join [list \
        "* distributed_lna noise by device, corner $name, $temperature C, $supply V" \
        {*}[hoads::simulate::header $kit $netlist $model $corner $temperature] \
        "Vcc vcc 0 $supply" \
        "Vs source 0 dc 0 ac 1" \
        "Rs source in 50 noisy=0" \
        "Xdut in out vcc 0 distributed_lna" \
        "Rl out 0 50 noisy=0" \
        ".control" \
        "noise v(out) Vs lin $points [format %g $low] [format %g $high] 1" \
        "setplot noise1" \
        "set filetype=ascii" \
        "write noise.raw all" \
        ".endc" \
        ".end" ""] \n
}

# the report: each group's share of the mean F - 1, and the NF of the mean noise factor without it
proc hoads::noise::table {figure} {
    lassign $figure nf factor groups
    set lines [list "| device group | share of F - 1 | of all F - 1 | NF of the mean F without it (dB) |" "| --- | --- | --- | --- |"]
    set all [expr {$factor - 1.0}]
    foreach pair $groups {
        lassign $pair label share
        lappend lines [format "| %s | %.4f | %.1f %% | %.3f |" $label $share [expr {100.0 * $share / $all}] \
            [expr {10.0 * log10($factor - $share)}]]
    }
    return $lines
}

# the whole report of one run, held to the bench's own figure at the same point within tolerance dB
proc hoads::noise::report {figure label point bench tolerance command} {
    lassign $figure nf factor groups
    if {abs($nf - $bench) > $tolerance} {
        fail "the split reads a mean NF of [format %.4f $nf] dB, the noise bench [format %.4f $bench] dB at $point"
    }
    set lines [list "# Noise of distributed_lna by device group" "" \
        "Generated by `$command` with lib/hoads/noise.tcl. Do not edit: run the command again." "" \
        "The noise bench's circuit on the extracted block at the point of the worst nf_avg of the sign-off run, $point, from 3.1 to 8 GHz in 50 MHz steps, with ngspice's summary of each device's noise at every frequency ($label). Each device's output noise over the total output noise, times F - 1 at that frequency, is its share; the shares are averaged over the band and summed by device group. The shares of all devices add up to the output noise within 0.1 % at every frequency, or the command fails." "" \
        [format "Mean NF from 3.1 to 8 GHz: %.3f dB in this run, %.3f dB in the noise bench of the sign-off run at the same point; mean noise factor %.4f, so F - 1 is %.4f." $nf $bench $factor [expr {$factor - 1.0}]] "" \
        {*}[table $figure]]
    return "[join $lines \n]\n"
}
