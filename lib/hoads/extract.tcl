# own extracted netlist: magic's wiring capacitance around devices written from the generator's record

namespace eval hoads::extract {
    # what the record carries of each kind: its parameters, its node count, and the terminals that
    # the generator gives points for, in node order; the nodes after them (substrate, body) stay nets
    variable kinds {
        npn13G2 {params {Nx le we} nodes 4 terminals {C B E}}
        inductor2 {params {w s d nr_r} nodes 3 terminals {}}
        rppd {params {w l b} nodes 3 terminals {A B}}
        cap_cmim {params {w l} nodes 2 terminals {A B}}
        sg13_lv_pmos {params {w l ng} nodes 4 terminals {D G S}}
        sg13_lv_nmos {params {w l ng} nodes 4 terminals {D G S}}
    }
}

proc hoads::extract::fail {message} {
    return -code error -errorcode {HOADS EXTRACT} "extract: $message"
}

proc hoads::extract::read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# ports of the schematic's .subckt line, continuation lines included
proc hoads::extract::schematic_ports {path cell} {
    set lines [read_lines $path]
    set joined {}
    foreach line $lines {
        if {[string match +* $line]} {
            append joined " [string range $line 1 end]"
        } else {
            append joined \n$line
        }
    }
    foreach line [split $joined \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    fail "$path has no .subckt $cell"
}

# elements of magic's flat netlist: {kind name nodes model value}
proc hoads::extract::magic_elements {path cell} {
    set elements {}
    set ports {}
    set inside 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim [regsub {\$.*$|\*\*FLOATING.*$} $line {}]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set ports [lrange $words 2 end]
                set inside 1
            }
            .ends {
                set inside 0
            }
            c* {
                if {[llength $words] != 4 || ![string is double -strict [value [lindex $words 3]]]} {
                    fail "$path:$number: capacitor line not understood: $line"
                }
                lappend elements [list C [lindex $words 0] [lrange $words 1 2] {} [value [lindex $words 3]]]
            }
            x* {
                set model [lindex $words end]
                set nodes [lrange $words 1 end-1]
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        set at [lsearch -exact $words $word]
                        set model [lindex $words [expr {$at - 1}]]
                        set nodes [lrange $words 1 [expr {$at - 2}]]
                        break
                    }
                }
                lappend elements [list X [lindex $words 0] $nodes $model $line]
            }
            r* - d* - m* - q* {
                lappend elements [list [string toupper [string index $first 0]] [lindex $words 0] {} {} $line]
            }
            default {
                fail "$path:$number: line not understood: $line"
            }
        }
    }
    if {$inside || $ports eq {}} {
        fail "$path holds no complete .subckt"
    }
    return [list $ports $elements]
}

# spice number with magic's suffixes
proc hoads::extract::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    return $text
}

proc hoads::extract::record {path} {
    variable kinds
    set devices {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model {}
        foreach word $words {
            if {[string match *=* $word]} {
                break
            }
            set model $word
        }
        set at [lsearch -exact $words $model]
        if {$at < 2} {
            fail "$path:$number: record line not understood: $line"
        }
        set params {}
        foreach word [lrange $words [expr {$at + 1}] end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key setting]} {
                fail "$path:$number: parameter not understood: $word"
            }
            dict set params $key $setting
        }
        set nodes [lrange $words 1 [expr {$at - 1}]]
        if {![dict exists $kinds $model]} {
            fail "$path:$number: model $model is not one that the record carries"
        }
        set wanted [dict get $kinds $model params]
        set count [dict get $kinds $model nodes]
        if {[llength $nodes] != $count} {
            fail "$path:$number: $model needs $count nodes: $line"
        }
        foreach key $wanted {
            if {![dict exists $params $key]} {
                fail "$path:$number: $model has no $key: $line"
            }
        }
        lappend devices [dict create name [lindex $words 0] nodes $nodes model $model params $params]
    }
    return $devices
}

# whether a record holds a device whose terminals need points
proc hoads::extract::wired {path} {
    variable kinds
    foreach device [record $path] {
        if {[dict get $kinds [dict get $device model] terminals] ne {}} {
            return 1
        }
    }
    return 0
}

proc hoads::extract::micron {text} {
    if {![regexp {^([0-9.eE+-]+)u$} $text -> number] || ![string is double -strict $number]} {
        fail "length not understood: $text"
    }
    return $number
}

# terminal points of the generator: {device terminal layer x y}
proc hoads::extract::taps {path} {
    set taps {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 3]] || ![string is double -strict [lindex $line 4]]} {
            fail "$path:$number: terminal point not understood: $line"
        }
        lappend taps $line
    }
    return $taps
}

# magic's resistance network: its nodes, its resistors, and the net of every name on the copy
proc hoads::extract::network {resist_path wires_path} {
    set nodes [dict create]
    set resistors {}
    set number 0
    foreach line [read_lines $resist_path] {
        incr number
        switch -- [lindex $line 0] {
            rnode {
                if {![regexp {^[A-Za-z0-9_.#!/\[\]-]+$} [lindex $line 1]]} {
                    fail "$resist_path:$number: node name that SPICE cannot read: $line"
                }
                dict set nodes [lindex $line 1] 1
            }
            resist {
                lassign $line - a b ohms
                if {[llength $line] != 4 || ![string is double -strict $ohms] || $ohms < 0} {
                    fail "$resist_path:$number: resistor not understood: $line"
                }
                lappend resistors [list $a $b $ohms]
            }
            scale - "" {}
            default {
                fail "$resist_path:$number: line not understood: $line"
            }
        }
    }
    if {$resistors eq {}} {
        fail "$resist_path holds no resistor"
    }
    # Each net is named by its name that magic wrote first, and every name points at one
    # written earlier, so chains cannot loop and a name in several equiv lines joins them all.
    set joined [dict create]
    set order [dict create]
    foreach line [read_lines $wires_path] {
        if {[lindex $line 0] ne "equiv"} {
            continue
        }
        set roots {}
        foreach name [lrange $line 1 2] {
            if {![dict exists $order $name]} {
                dict set order $name [dict size $order]
            }
            lappend roots [net_of $joined $name]
        }
        lassign $roots first second
        if {[dict get $order $first] < [dict get $order $second]} {
            dict set joined $second $first
        } elseif {$first ne $second} {
            dict set joined $first $second
        }
    }
    return [list $nodes $resistors $joined]
}

proc hoads::extract::net_of {joined name} {
    set steps 0
    while {[dict exists $joined $name]} {
        if {[incr steps] > [dict size $joined]} {
            fail "net names loop through $name"
        }
        set name [dict get $joined $name]
    }
    return $name
}

# the kind of a device line of magic's, or {} for one that the record does not carry
proc hoads::extract::magic_kind {model} {
    variable kinds
    if {[string match -nocase npn13g2* $model]} {
        return npn13G2
    }
    if {$model ne "inductor2" && [dict exists $kinds $model]} {
        return $model
    }
    return {}
}

# a record's resistor bodies as boxes {x1 y1 x2 y2} in um, from the points of their heads
proc hoads::extract::bodies {devices points} {
    set boxes {}
    foreach device $devices {
        if {[dict get $device model] ne "rppd"} {
            continue
        }
        set name [dict get $device name]
        if {![dict exists $points $name A] || ![dict exists $points $name B]} {
            continue
        }
        lassign [dict get $points $name A] - - - lower_x lower_y
        lassign [dict get $points $name B] - - - upper_x upper_y
        set half [expr {[micron [dict get $device params w]] / 2.0}]
        # a cell placed upside down in a block brings its A head above its B head
        lappend boxes [list [expr {min($lower_x, $upper_x) - $half}] [expr {min($lower_y, $upper_y) + 0.28}] \
            [expr {max($lower_x, $upper_x) + $half}] [expr {max($lower_y, $upper_y) - 0.28}]]
    }
    return $boxes
}

# magic names an unlabelled node after a corner of one of its tiles, in units of scale um
proc hoads::extract::in_body {node boxes scale} {
    if {![regexp {^a_(n?\d+)_(n?\d+)#$} $node -> x y]} {
        return 0
    }
    set x [expr {[string map {n -} $x] * $scale}]
    set y [expr {[string map {n -} $y] * $scale}]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 - 0.01 && $x <= $x2 + 0.01 && $y >= $y1 - 0.01 && $y <= $y2 + 0.01} {
            return 1
        }
    }
    return 0
}

proc hoads::extract::ext_scale {path} {
    foreach line [read_lines $path] {
        if {[lindex $line 0] eq "scale"} {
            lassign $line - - - scale
            if {![string is double -strict $scale] || $scale <= 0} {
                fail "$path: scale not understood: $line"
            }
            return [expr {$scale / 100.0}]
        }
    }
    fail "$path has no scale line"
}

proc hoads::extract::netlist {cell schematic magic record_path {taps_path {}} {resist_path {}} {wires_path {}}} {
    variable kinds
    set ports [schematic_ports $schematic $cell]
    lassign [magic_elements $magic ${cell}_flat] magic_ports elements
    set devices [record $record_path]

    set nets [dict create]
    foreach port $magic_ports {
        dict set nets $port 1
    }
    foreach element $elements {
        foreach node [lindex $element 2] {
            dict set nets $node 1
        }
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            fail "port $port of the schematic is not in magic's netlist of $cell"
        }
    }

    # with terminal points, every device terminal sits on a node of magic's resistance network
    set points [dict create]
    if {$taps_path ne {}} {
        foreach tap [taps $taps_path] {
            dict set points [lindex $tap 0] [lindex $tap 1] $tap
        }
    }
    set resistors {}
    set boxes {}
    set scale 0
    if {[dict size $points]} {
        lassign [network $resist_path $wires_path] rnodes resistors joined
        foreach port $ports {
            dict set rnodes $port 1
        }
        # a net that magic names in the capacitance but not in the network takes a node of its own net there
        set home [dict create]
        foreach rnode [dict keys $rnodes] {
            set net [net_of $joined $rnode]
            if {![dict exists $home $net] || $rnode eq $net} {
                dict set home $net $rnode
            }
        }
        set boxes [bodies $devices $points]
        if {$boxes ne {}} {
            set scale [ext_scale $wires_path]
        }
    }

    # magic's own devices give way to the record's, kind by kind
    set lines {}
    set kept 0
    set dropped 0.0
    set magic_count [dict create]
    foreach element $elements {
        lassign $element kind name nodes model text
        if {$kind eq "X" && [set found [magic_kind $model]] ne {}} {
            dict incr magic_count $found
            continue
        }
        if {$kind eq "C"} {
            lassign $nodes a b
            if {$a eq $b} {
                continue
            }
            if {[dict size $points]} {
                # a resistor body is no wire: the kit's model holds its capacitance
                if {[in_body $a $boxes $scale] || [in_body $b $boxes $scale]} {
                    set dropped [expr {$dropped + $text}]
                    continue
                }
                # magic's substrate of a cell without a tie is no wire either
                set moved {}
                foreach node $nodes {
                    if {[dict exists $rnodes $node]} {
                        lappend moved $node
                        continue
                    }
                    if {[dict exists $rnodes ${node}_tap]} {
                        set node ${node}_tap
                    } elseif {[dict exists $home [net_of $joined $node]]} {
                        set node [dict get $home [net_of $joined $node]]
                    }
                    if {![dict exists $rnodes $node] && $node ne "sub"} {
                        fail "capacitor node $node of $cell is no node of the resistance network"
                    }
                    lappend moved $node
                }
                lassign $moved a b
            }
            lappend lines [format "C%s %s %s %.6g" $kept $a $b $text]
            incr kept
            continue
        }
        lappend lines $text
    }

    set record_count [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        set params [dict get $device params]
        foreach node $nodes {
            if {![dict exists $nets $node]} {
                fail "record net $node of $name is not in magic's netlist of $cell"
            }
        }
        if {$model eq "npn13G2"} {
            set emitters [dict get $params Nx]
            if {![string is integer -strict $emitters] || $emitters < 1} {
                fail "emitter count Nx=$emitters of $name is not a positive whole number"
            }
        }
        if {$model eq "inductor2"} {
            lassign $nodes la lb sub
            lappend lines "$name $la $lb $sub inductor2 [join [lmap {key setting} $params {string cat $key = $setting}]] shunt=0"
            set shunt [hoads::spiral::shunt \
                [micron [dict get $params w]] [micron [dict get $params s]] [micron [dict get $params d]] [dict get $params nr_r]]
            foreach end [list $la $lb] {
                set inner ${name}_${end}_sub
                lappend lines [format "C%s_ox %s %s %.6g" $inner $end $inner [dict get $shunt oxide]]
                lappend lines [format "R%s %s %s %.6g" $inner $inner $sub [dict get $shunt substrate_r]]
                lappend lines [format "C%s %s %s %.6g" $inner $inner $sub [dict get $shunt substrate_c]]
            }
            continue
        }
        dict incr record_count $model
        if {[dict size $points]} {
            set terminals {}
            foreach terminal [dict get $kinds $model terminals] net $nodes {
                if {$terminal eq {}} {
                    break
                }
                if {![dict exists $points $name $terminal]} {
                    fail "$name has no terminal point for $terminal"
                }
                set node ${name}_$terminal
                if {![dict exists $rnodes $node]} {
                    fail "terminal $node of $name is no node of the resistance network"
                }
                if {[net_of $joined $node] ne [net_of $joined $net]} {
                    fail "terminal $node of $name lies on net [net_of $joined $node], not on $net"
                }
                lappend terminals $node
            }
            set nodes [list {*}$terminals {*}[lrange $nodes [llength $terminals] end]]
        }
        lappend lines "$name [join $nodes] $model [join [lmap {key setting} $params {string cat $key = $setting}]]"
    }
    # ngspice refuses a zero resistor, so the shortest pieces are written as 1 mohm
    set number 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        lappend lines [format "Rw%d %s %s %.6g" $number $a $b [expr {max($ohms, 1e-3)}]]
        incr number
    }
    foreach model [lsort -unique [concat [dict keys $magic_count] [dict keys $record_count]]] {
        set found [expr {[dict exists $magic_count $model] ? [dict get $magic_count $model] : 0}]
        set held [expr {[dict exists $record_count $model] ? [dict get $record_count $model] : 0}]
        if {$found != $held} {
            fail "magic finds $found $model in $cell and the record holds $held"
        }
    }

    set heading "* $cell, own extraction: magic wiring capacitance and resistance, devices from the generator's record"
    if {$dropped > 0} {
        append heading [format "\n* %.6g F of magic's capacitance on resistor bodies left to the kit's model" $dropped]
    }
    return [join [list $heading \
        ".subckt $cell [join $ports]" \
        {*}$lines \
        ".ends $cell" ""] \n]
}
