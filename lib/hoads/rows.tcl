package require Tcl 8.6
package provide hoads::rows 0.1

# the rows of the specification held on the schematic's figures from signoff sim --schematic

namespace eval hoads::rows {
    # figures that signoff takes from the layout of a cell, which no schematic run prints
    variable layout_figures {area_um2 width_um height_um wiring_fF}
}

proc hoads::rows::fail {message} {
    return -level 2 -code error -errorcode {HOADS ROWS} "rows: $message"
}

# a TOML number or array of numbers, or a string array, as a Tcl list
proc hoads::rows::toml_list {text where} {
    set text [string trim $text]
    if {[string is double -strict $text]} {
        return [list $text]
    }
    if {![regexp {^\[(.*)\]$} $text -> inner]} {
        fail "$where: list not understood: $text"
    }
    set items {}
    foreach item [split $inner ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $item -> word]} {
            lappend items $word
        } elseif {[string is double -strict $item]} {
            lappend items $item
        } else {
            fail "$where: item not understood: $item"
        }
    }
    if {$items eq {}} {
        fail "$where: empty list"
    }
    return $items
}

# the points of a row: the product of the lengths of its at table
proc hoads::rows::points {text where} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner]} {
        fail "$where: at table not understood: $text"
    }
    set count 1
    set rest $inner
    while {[string trim $rest] ne ""} {
        if {![regexp {^\s*(\w+)\s*=\s*(\[[^\]]*\]|[^,\[\]]+)\s*(?:,(.*))?$} $rest -> key value rest]} {
            fail "$where: at table not understood: $text"
        }
        set count [expr {$count * [llength [toml_list $value "$where: at $key"]]}]
    }
    return $count
}

# every [[spec]] of the files with the keys that the check reads, and the number of [[corner]]s
proc hoads::rows::specs {paths} {
    variable layout_figures
    set rows {}
    set corners 0
    foreach path $paths {
        if {![catch {hoads::spec::tables $path corner} tables]} {
            incr corners [expr {[llength $tables] / 2}]
        } elseif {[lindex $::errorCode 2] ne "MISSING"} {
            return -code error -errorcode $::errorCode $tables
        }
        foreach {header keys} [hoads::spec::tables $path spec] {
            set row [dict create stretch 0 samples 0 points 1 corners {} statistic worst layout 0]
            dict for {key entry} $keys {
                lassign $entry line text
                set text [string trim [regsub {\s+#[^"\]\}]*$} $text {}]]
                set where "$path:$line"
                switch -- $key {
                    name {
                        dict set row name [hoads::spec::toml_string $path $line $key $text]
                    }
                    figure {
                        set figure [hoads::spec::toml_string $path $line $key $text]
                        dict set row layout [expr {[lindex [split $figure .] end] in $layout_figures}]
                    }
                    min - max {
                        dict set row $key [hoads::spec::toml_number $path $line $key $text]
                    }
                    stretch {
                        if {$text ni {true false}} {
                            fail "$where: stretch is neither true nor false: $text"
                        }
                        dict set row stretch [expr {$text eq "true"}]
                    }
                    statistic {
                        set statistic [hoads::spec::toml_string $path $line $key $text]
                        if {$statistic ni {worst mean sigma sigma/mean 3sigma}} {
                            fail "$where: statistic $statistic is none of worst, mean, sigma, sigma/mean, 3sigma"
                        }
                        dict set row statistic $statistic
                    }
                    samples {
                        if {![string is integer -strict $text] || $text < 1} {
                            fail "$where: samples is no positive whole number: $text"
                        }
                        dict set row samples $text
                    }
                    at {
                        dict set row points [points $text $where]
                    }
                    corners {
                        dict set row corners [toml_list $text $where]
                    }
                }
            }
            if {![dict exists $row name]} {
                fail "$path:$header: a \[\[spec\]\] has no name"
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                fail "$path:$header: row [dict get $row name] has neither min nor max"
            }
            if {[dict get $row statistic] ne "worst" && [dict get $row samples] < 2} {
                fail "$path:$header: row [dict get $row name] takes the statistic [dict get $row statistic] without 2 or more samples"
            }
            lappend rows $row
        }
    }
    if {$corners < 1} {
        fail "no \[\[corner\]\] in [join $paths {, }]"
    }
    return [list $rows $corners]
}

# the schematic's figures of values.csv files: {row {{where value} ...}}
proc hoads::rows::values {paths} {
    set found [dict create]
    foreach path $paths {
        set number 1
        foreach fields [hoads::datasheet::values $path] {
            incr number
            lassign $fields row where value unit netlist
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path:$number: value of $row is no finite number: $value"
            }
            if {$netlist ne "schematic"} {
                fail "$path:$number: figure of the $netlist netlist, not of the schematic"
            }
            dict lappend found $row [list $where $value]
        }
    }
    return $found
}

# each row against its limits: {name status worst where count}, status met, missed or stretch
proc hoads::rows::check {rows corners found} {
    set results {}
    foreach row $rows {
        set name [dict get $row name]
        if {[dict get $row layout]} {
            if {[dict exists $found $name]} {
                fail "row $name is a figure of the layout, and a schematic run printed it"
            }
            lappend results [list $name layout {} {} 0]
            continue
        }
        if {![dict exists $found $name]} {
            fail "row $name has no figure"
        }
        set figures [dict get $found $name]
        set statistic [dict get $row statistic]
        if {$statistic ne "worst"} {
            set places [expr {max(1, [llength [dict get $row corners]])}]
            set expected [expr {($statistic eq "3sigma" ? 2 : 1) * [dict get $row points] * $places}]
        } elseif {[dict get $row samples]} {
            set places [expr {max(1, [llength [dict get $row corners]])}]
            set expected [expr {[dict get $row samples] * [dict get $row points] * $places}]
        } else {
            set places [expr {[llength [dict get $row corners]] ? [llength [dict get $row corners]] : $corners}]
            set expected [expr {$places * [dict get $row points]}]
        }
        if {[llength $figures] != $expected} {
            fail "row $name has [llength $figures] figures, not $expected"
        }
        if {$statistic ne "worst"} {
            set figures [statistic $name $statistic [dict get $row samples] $figures]
        }
        set places [lsort -unique [lmap figure $figures {lindex $figure 0}]]
        if {[llength $places] != [llength $figures]} {
            fail "row $name has two figures at one place"
        }

        # the worst is the one furthest past or nearest to a limit, in the limit's own unit
        set worst {}
        set margin {}
        set missed 0
        foreach figure $figures {
            lassign $figure where value
            set least {}
            if {[dict exists $row min]} {
                set least [expr {$value - [dict get $row min]}]
            }
            if {[dict exists $row max]} {
                set above [expr {[dict get $row max] - $value}]
                set least [expr {$least eq {} ? $above : min($least, $above)}]
            }
            if {$least < 0} {
                set missed 1
            }
            if {$margin eq {} || $least < $margin} {
                set margin $least
                set worst $figure
            }
        }
        set status [expr {$missed ? "missed" : "met"}]
        if {[dict get $row stretch]} {
            set status [expr {$missed ? "stretch missed" : "stretch met"}]
        }
        lappend results [list $name $status [lindex $worst 1] [lindex $worst 0] [llength $figures]]
    }
    return $results
}

# The figures of a statistic row as signoff writes them: one for each point, named
# "POINT, STATISTIC of N samples", and for 3sigma two, the mean less and the mean plus three sigma.
# The pair of 3sigma is told apart as low and high.
proc hoads::rows::statistic {name statistic samples figures} {
    set named {}
    set seen [dict create]
    foreach figure $figures {
        lassign $figure where value
        if {![regexp {^(.*), (\S+) of (\d+) samples$} $where -> point written count]} {
            fail "row $name: $where names no statistic of samples"
        }
        if {$written ne $statistic || $count != $samples} {
            fail "row $name: $where is not the $statistic of $samples samples"
        }
        dict lappend seen $point $value
    }
    dict for {point values} $seen {
        if {$statistic ne "3sigma"} {
            if {[llength $values] != 1} {
                fail "row $name has [llength $values] figures at $point, not 1"
            }
            lappend named [list "$point, $statistic of $samples samples" [lindex $values 0]]
            continue
        }
        if {[llength $values] != 2} {
            fail "row $name has [llength $values] figures at $point, not the pair of 3sigma"
        }
        set sorted [lsort -real $values]
        if {[lindex $sorted 0] == [lindex $sorted 1]} {
            fail "row $name: the 3sigma pair at $point is alike, so no mismatch was drawn"
        }
        lappend named [list "$point, 3sigma of $samples samples, low" [lindex $sorted 0]] \
            [list "$point, 3sigma of $samples samples, high" [lindex $sorted 1]]
    }
    return $named
}

# the table of results, and whether every binding row is met
proc hoads::rows::report {results} {
    set lines [list "| row | status | worst | where | figures |" "| --- | --- | --- | --- | --- |"]
    set met 1
    foreach result $results {
        lassign $result name status worst where count
        lappend lines "| $name | $status | $worst | $where | $count |"
        if {$status eq "missed"} {
            set met 0
        }
    }
    return [list [join $lines \n] $met]
}
