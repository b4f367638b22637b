package require Tcl 8.6
package provide hoads::spice 0.1

# netlists as ngspice flattens them, and ngspice's ASCII raw files

namespace eval hoads::spice {}

proc hoads::spice::fail {message} {
    return -level 2 -code error -errorcode {HOADS SPICE} "spice: $message"
}

proc hoads::spice::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# logical lines: continuations joined, comments and blank lines dropped
proc hoads::spice::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# an X line as {name nets model}: the model is the last word before the first parameter
proc hoads::spice::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set end [llength $words]
    for {set index 0} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set end $index
            break
        }
    }
    if {$end < 3} {
        fail "instance line not understood: $line"
    }
    list [lindex $words 0] [lrange $words 1 $end-2] [lindex $words $end-1]
}

# subcircuits of a netlist: name -> {ports instances}, each instance {name nets model}
proc hoads::spice::subcircuits {path} {
    set cells [dict create]
    set current {}
    foreach line [lines [read_text $path]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne {}} {
                fail "$path: .subckt [lindex $words 1] inside .subckt $current"
            }
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports [string tolower $word]
            }
            dict set cells $current [list $ports {}]
        } elseif {$first eq ".ends"} {
            if {$current eq {}} {
                fail "$path: .ends without .subckt"
            }
            set current {}
        } elseif {$current ne {} && [string index $first 0] eq "x"} {
            lassign [dict get $cells $current] ports instances
            lappend instances [instance [string tolower $line]]
            dict set cells $current [list $ports $instances]
        }
    }
    if {$current ne {}} {
        fail "$path: .subckt $current has no .ends"
    }
    return $cells
}

# the X line of an instance in a deck, as {name nets model}
proc hoads::spice::deck_instance {path name} {
    foreach line [lines [read_text $path]] {
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq [string tolower $name]} {
            return [instance [string tolower $line]]
        }
    }
    fail "$path has no instance $name"
}

# Every device below an instance, as {path model nets}, with paths and inner nets named as
# ngspice names them (x1.x2.net) and the instance's own nets as the deck names them.
proc hoads::spice::flatten {cells instance} {
    lassign $instance name nets model
    if {![dict exists $cells $model]} {
        fail "no subcircuit $model for $name"
    }
    walk $cells $model $name. [mapping $cells $model $name $nets] 0
}

proc hoads::spice::mapping {cells model name nets} {
    set ports [lindex [dict get $cells $model] 0]
    if {[llength $ports] != [llength $nets]} {
        fail "$name has [llength $nets] nets and $model [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

proc hoads::spice::walk {cells model prefix map depth} {
    if {$depth > 32} {
        fail "subcircuit $model is nested more than 32 deep"
    }
    set devices {}
    foreach instance [lindex [dict get $cells $model] 1] {
        lassign $instance name nets inner
        set resolved {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend resolved [dict get $map $net]
            } elseif {$net eq "0"} {
                lappend resolved 0
            } else {
                lappend resolved $prefix$net
            }
        }
        if {[dict exists $cells $inner]} {
            lappend devices {*}[walk $cells $inner $prefix$name. \
                [mapping $cells $inner $prefix$name $resolved] [expr {$depth + 1}]]
        } else {
            lappend devices [list $prefix$name $inner $resolved]
        }
    }
    return $devices
}

# an ASCII raw file: {names rows}, every row the values of the names at one point
# With wanted names, only those columns are read and checked; the file's shape is still checked whole.
proc hoads::spice::raw {path {wanted {}}} {
    set text [read_text $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        fail "$path is no ASCII raw file"
    }
    set start [string first "\nVariables:" $text]
    set middle [string first "\nValues:" $text]
    if {$start < 0 || $middle < $start} {
        fail "$path has no variables or no values"
    }
    set header [string range $text [string first \n $text [expr {$start + 1}]] $middle]
    set values [string range $text [string first \n $text [expr {$middle + 1}]] end]
    set names {}
    foreach line [split $header \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2} {
            lappend names [string tolower [lindex $words 1]]
        }
    }
    if {[llength $names] != $count} {
        fail "$path lists [llength $names] variables, not $count"
    }
    # one line per variable, the first of each point led by the point's number
    set lines [lsearch -all -inline -not -regexp [split $values \n] {^\s*$}]
    if {[llength $lines] != $points * $count} {
        set held [expr {[llength $lines] + ([llength $lines] + $count - 1) / $count}]
        fail "$path holds $held values, not $points points of $count variables"
    }
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set columns {}
    if {$wanted eq {}} {
        for {set column 0} {$column < $count} {incr column} {
            lappend columns $column
        }
    } else {
        # a wanted name that the file lacks is left out, for the caller to refuse
        foreach name $wanted {
            set column [lsearch -exact $names [string tolower $name]]
            if {$column >= 0} {
                lappend columns $column
            }
        }
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * $count}]
        set leading [regexp -all -inline {\S+} [lindex $lines $first]]
        if {[llength $leading] != 2 || [lindex $leading 0] != $point} {
            fail "$path: point $point does not start with its number: [lindex $lines $first]"
        }
        set row {}
        foreach column $columns {
            set words [regexp -all -inline {\S+} [lindex $lines [expr {$first + $column}]]]
            if {[llength $words] != ($column == 0 ? 2 : 1)} {
                fail "$path: line [expr {$first + $column}] of the values is not one number: [lindex $lines [expr {$first + $column}]]"
            }
            set value [lindex $words end]
            if {![regexp $pattern $value]} {
                fail "$path: \"$value\" at point $point is not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {$wanted ne {}} {
        set names [lmap column $columns {lindex $names $column}]
    }
    list $names $rows
}
