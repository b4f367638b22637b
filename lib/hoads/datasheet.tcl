package require Tcl 8.6
package provide hoads::datasheet 0.1

# the datasheet of the block from the values that signoff leaves in spec/values.csv

namespace eval hoads::datasheet {
    # the block's area, a figure of the sign-off report that values.csv does not hold
    variable area_figure distributed_lna.area_um2
}

proc hoads::datasheet::fail {message} {
    return -level 2 -code error -errorcode {HOADS DATASHEET} "datasheet: $message"
}

# The fields of one CSV line. signoff quotes a field with a comma in it (the place of a statistic
# row), and a doubled quote stands for one. A quote left open gives no fields.
proc hoads::datasheet::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return {}
    }
    lappend fields $field
    return $fields
}

# rows of values.csv: {row where value unit netlist path}, with the file's own path, beside which
# signoff leaves the runs
proc hoads::datasheet::values {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path:1: header not understood: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path:$number: line not understood: $line"
        }
        lappend values [linsert $fields end $path]
    }
    if {![llength $values]} {
        fail "$path holds no value"
    }
    return $values
}

# the worst value of a row on one netlist, by the sense of its limit: {value where count unit}
proc hoads::datasheet::worst {values row netlist sense} {
    set found {}
    set count 0
    foreach entry $values {
        lassign $entry name where value unit kind
        if {$name ne $row || $kind ne $netlist} {
            continue
        }
        incr count

        # equal values go to the first place in sorted order, so the sheet does not follow the
        # order in which the runs ended
        if {$found eq {} || ($sense eq "max" && $value > [lindex $found 0])
                || ($sense eq "min" && $value < [lindex $found 0])
                || ($value == [lindex $found 0] && [string compare $where [lindex $found 1]] < 0)} {
            set found [list $value $where $unit]
        }
    }
    if {$found eq {}} {
        return {}
    }
    lassign $found value where unit
    list $value $where $count $unit
}

# "name = value" lines that a bench's post script printed
proc hoads::datasheet::printed {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set printed [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path: $name = $value is not a number"
        }
        dict set printed $name $value
    }
    return $printed
}

# {where netlist printed} of each run of a stability row
# The benches print mu_band and the frequencies of both minima without a row, and values.csv holds
# rows alone, so these come from the post.log of each run, in the folder that signoff names after
# the run's place with blanks and equals signs as underscores. signoff copies the printed mu_min
# into values.csv, so a run whose mu_min differs from the row's value in any digit is not its run.
proc hoads::datasheet::stability_runs {values row bench} {
    set runs {}
    foreach entry $values {
        lassign $entry name where value unit netlist path
        if {$name ne $row} {
            continue
        }
        if {$path eq ""} {
            fail "no values.csv is named for $row at $where"
        }
        set log [file join [file dirname $path] $bench [string map {" " _ = _} $where] post.log]
        set printed [printed $log]
        foreach key {mu_min mu_min_ghz mu_band mu_band_ghz} {
            if {![dict exists $printed $key]} {
                fail "$log prints no $key"
            }
        }
        if {[dict get $printed mu_min] != $value} {
            fail "$log prints mu_min = [dict get $printed mu_min], not the row's $value"
        }
        lappend runs [list $where $netlist $printed]
    }
    return $runs
}

# one column of the stability table: the least mu_band with its frequency and place, and the
# frequency of the least mu_min at the row's worst place
proc hoads::datasheet::stability_cells {values runs row netlist} {
    set bands {}
    set printed_at [dict create]
    foreach run $runs {
        lassign $run where kind printed
        if {$kind ne $netlist} {
            continue
        }
        lappend bands [list $row $where [dict get $printed mu_band] {} $netlist]
        dict set printed_at $where $printed
    }
    if {![llength $bands]} {
        return [list [expr {$netlist eq "schematic" ? "not simulated" : "not extracted"}] {}]
    }
    lassign [worst $bands $row $netlist min] band where
    set least [lindex [worst $values $row $netlist min] 1]
    list [format "%.6g at %.4g GHz, %s" $band [dict get $printed_at $where mu_band_ghz] $where] \
        [format "%.4g GHz" [dict get $printed_at $least mu_min_ghz]]
}

# the block's area from a sign-off report, or nothing while the block has no layout
proc hoads::datasheet::area {path} {
    variable area_figure
    package require json
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report] || ![dict exists $report figures]} {
        fail "$path is no sign-off report with figures"
    }
    if {![dict exists $report figures $area_figure]} {
        return {}
    }
    set area [dict get $report figures $area_figure]
    if {[dict exists $area value]} {
        set area [dict get $area value]
    }
    if {![string is double -strict $area] || $area <= 0} {
        fail "$path: the block's area is no positive number: $area"
    }
    return $area
}

# rows in the order of the configuration, each {name limit sense unit}
proc hoads::datasheet::limits {paths} {
    set limits {}
    foreach path $paths {
        dict for {name row} [hoads::spec::rows $path] {
            set sense [expr {[dict exists $row min] ? "min" : "max"}]
            if {[dict exists $row min] && [dict exists $row max]} {
                set sense both
            }
            lappend limits [list $name $row $sense]
        }
    }
    return $limits
}

proc hoads::datasheet::sheet {values limits command {area {}} {leads {}}} {
    variable area_figure
    set extracted [expr {[lsearch -exact -index 4 $values layout] >= 0}]
    set lines [list "# distributed_lna datasheet" "" \
        "Generated by `$command` from the values of a sign-off run, with lib/hoads/datasheet.tcl. Do not edit: run the sign-off and the command again." "" \
        "Every row holds for a supply that rises from 0 V in 1 us or longer, the startup bench's fast ramp. A faster supply ramp is outside the specification and fails it: with a 10 ns ramp the cascode HBTs see more than 1.5 V VCE, and the bias PMOS M6 more than 1.5 V, until the cascode base and the drive node have charged." ""]
    if {$extracted} {
        lappend lines "The schematic column holds the worst value of each row over every corner, temperature and supply of the specification (or over the mismatch samples), simulated on the schematic netlist by `make schematic-rows` (`signoff sim --schematic`). The extracted column holds the same on the block's own extracted netlist, simulated by `signoff run signoff/distributed_lna.toml`. Both come from the runs of the commit that last wrote this file." ""
    } else {
        lappend lines "The schematic column holds the worst value of each row over every corner, temperature and supply of the specification (or over the mismatch samples), simulated by `signoff run signoff/distributed_lna.toml` on the schematic netlist of the commit that last wrote this file. The extracted column waits for the block's layout." ""
    }
    if {$area ne {}} {
        lappend lines [format "The block's layout covers %.0f um^2 (the lvs figure distributed_lna.area_um2 of the same sign-off run)." $area] ""
    }
    lappend lines "| row | limit | schematic | where | runs | extracted |" \
        "| --- | --- | --- | --- | --- | --- |"
    foreach limit $limits {
        lassign $limit name row sense
        set bound {}
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend bound stretch
        }
        if {[dict exists $row min]} {
            lappend bound "at least [dict get $row min]"
        }
        if {[dict exists $row max]} {
            lappend bound "at most [dict get $row max]"
        }
        if {[dict get $row figure] eq $area_figure} {
            set column [expr {$area eq {} ? "not extracted" : [format "%.0f um^2, the lvs figure of the sign-off run" $area]}]
            lappend lines "| $name | [join $bound {, }] | a figure of the layout | | | $column |"
            continue
        }
        set cells {}
        foreach side [expr {$sense eq "both" ? {min max} : [list $sense]}] {
            set found [worst $values $name schematic $side]
            if {$found ne {}} {
                lappend cells $found
            }
        }
        if {![llength $cells]} {
            lappend lines "| $name | [join $bound {, }] | not simulated | | | not extracted |"
            continue
        }
        set figures "[join [lmap cell $cells {format %.4g [lindex $cell 0]}] { to }] [lindex $cells 0 3]"
        set where [join [lsort -unique [lmap cell $cells {lindex $cell 1}]] "; "]
        set built {}
        foreach side [expr {$sense eq "both" ? {min max} : [list $sense]}] {
            set found [worst $values $name layout $side]
            if {$found ne {}} {
                lappend built $found
            }
        }
        set column "not extracted"
        if {[llength $built]} {
            set column "[join [lmap cell $built {format %.4g [lindex $cell 0]}] { to }] [lindex $built 0 3] at\
                [join [lsort -unique [lmap cell $built {lindex $cell 1}]] {; }] ([lindex $built 0 2] runs)"
        }
        lappend lines "| $name | [join $bound {, }] | $figures | $where | [lindex $cells 0 2] | $column |"
    }

    # stability rows
    set notes {}
    foreach limit $limits {
        lassign $limit name row
        if {![regexp {^(\w+)\.mu_min$} [dict get $row figure] -> bench]} {
            continue
        }
        set runs [stability_runs $values $name $bench]
        set cells [concat [stability_cells $values $runs $name schematic] [stability_cells $values $runs $name layout]]
        lappend notes "| $name | [join $cells { | }] |"
    }
    if {[llength $notes]} {
        lappend lines "" "The stability benches also print mu_band, the least mu from 3.1 to 40 GHz with no point left out (HOADS manual, section Benches), which no row bounds. Its least value over the runs is given with its frequency and run, beside the frequency of the least mu_min at the run that the table above names for the row. Both come from the post.log of each run." "" \
            "| row | schematic mu_band | schematic mu_min at | extracted mu_band | extracted mu_min at |" \
            "| --- | --- | --- | --- | --- |" {*}$notes
    }
    if {[llength $leads]} {
        lappend lines "" {*}[lead_lines $leads]
    }
    return "[join $lines \n]\n"
}

# The largest shared ground lead of the record of make lead-sweep at each of its points, and mu at
# 100 pH, which no row bounds. An entry without the largest lead or without a run at 100 pH is
# refused, because the datasheet prints both.
proc hoads::datasheet::lead_lines {leads} {
    set labels {}
    set rows {}
    dict for {key entry} $leads {
        foreach name {label statement sweep} {
            if {![dict exists $entry $name]} {
                fail "the lead record's entry $key has no $name"
            }
        }
        if {[dict get $entry label] ni $labels} {
            lappend labels [dict get $entry label]
        }
        set at {}
        foreach {lead pair} [dict get $entry sweep] {
            if {abs($lead - 100e-12) < 1e-15} {
                set at [lindex $pair 0]
            }
        }
        if {$at eq {}} {
            fail "the lead record's entry $key has no run at 100 pH"
        }
        lappend rows "| $key | [dict get $entry statement] | [format %.4g $at] |"
    }
    list "The stability_lead row holds mu at 1 or above with 50 pH of ground lead shared with both ports. The largest lead that keeps mu_min at 1 or above on the extracted block, found to the record's resolution, and mu_min at 100 pH, which is printed and binds nothing, come from `make lead-sweep` on [join $labels {, }] (layout/lead_sweep.tcl)." "" \
        "| point | largest lead with mu_min at 1 or above | mu_min at 100 pH, not binding |" \
        "| --- | --- | --- |" {*}$rows
}
