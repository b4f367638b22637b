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
proc hoads::spice::raw {path} {
    set text [read_text $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        fail "$path is no ASCII raw file"
    }
    if {![regexp {\nVariables:\s*\n(.*?)\nValues:\s*\n(.*)$} $text -> header values]} {
        fail "$path has no variables or no values"
    }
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
    set words [regexp -all -inline {\S+} $values]
    if {[llength $words] != $points * ($count + 1)} {
        fail "$path holds [llength $words] values, not $points points of $count variables"
    }
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $words [expr {$point * ($count + 1) + 1}] [expr {($point + 1) * ($count + 1) - 1}]]
        foreach value $row {
            if {![regexp $pattern $value]} {
                fail "$path: \"$value\" at point $point is not a number"
            }
        }
        lappend rows $row
    }
    list $names $rows
}
