package require Tcl 8.6
package provide hoads::schematic 0.1

# xschem views of the cell descriptions of hoads::netlist, joined by labels so that no wire is drawn

namespace eval hoads::schematic {
    # kit symbols, pins in @pinlist order with their points
    # The rppd symbol has no body pin, so its last net is put in the body attribute, which the
    # format writes after the pin list. The format of npn13G2 never writes le and we.
    variable devices {
        npn13G2 {
            symbol sg13g2_pr/npn13G2.sym
            pins {C 20 -30 B -20 0 E 20 30 S 20 0}
            fixed {model npn13G2 spiceprefix X}
            written {Nx}
            unwritten {le we}
        }
        sg13_lv_pmos {
            symbol sg13g2_pr/sg13_lv_pmos.sym
            pins {D 20 30 G -20 0 S 20 -30 B 20 0}
            fixed {model sg13_lv_pmos spiceprefix X}
            written {w l ng m}
        }
        sg13_lv_nmos {
            symbol sg13g2_pr/sg13_lv_nmos.sym
            pins {D 20 -30 G -20 0 S 20 30 B 20 0}
            fixed {model sg13_lv_nmos spiceprefix X}
            written {w l ng m}
        }
        rppd {
            symbol sg13g2_pr/rppd.sym
            pins {P 0 -30 M 0 30}
            net_attributes {body}
            fixed {model rppd spiceprefix X}
            written {w l m b}
        }
        cap_cmim {
            symbol sg13g2_pr/cap_cmim.sym
            pins {c0 0 -30 c1 0 30}
            fixed {model cap_cmim spiceprefix X}
            written {w l m}
        }
        inductor2 {
            symbol sg13g2_pr/inductor.sym
            pins {p 0 -30 m 0 30 XXX 30 30}
            fixed {spiceprefix X device inductor2}
            written {w s d nr_r m}
            neutral {m 1}
        }
    }

    # instance grid, and the port column left of it
    variable columns 5
    variable pitch_x 320
    variable pitch_y 200
    variable port_x -320
    variable port_pitch 40
}

proc hoads::schematic::fail {message} {
    return -level 2 -code error -errorcode {HOADS SCHEMATIC} "schematic: $message"
}

# Names and nets must be plain words: xschem reads brackets as bus indices and
# spaces or braces would end the attribute.
proc hoads::schematic::plain {what text} {
    if {![regexp {^[A-Za-z0-9_]+$} $text]} {
        fail "$what \"$text\" is not a plain name of letters, digits and underscores"
    }
}

proc hoads::schematic::header {{properties {}}} {
    list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {$properties}" "V {}" "S {}" "E {}"
}

# pins of a box symbol: the first half of the ports on the left, the rest on the right
proc hoads::schematic::box {count} {
    set left [expr {($count + 1) / 2}]
    set right [expr {$count - $left}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $left} {
            lappend points -80 [expr {20 * $index - 10 * ($left - 1)}]
        } else {
            lappend points 80 [expr {20 * ($index - $left) - 10 * ($right - 1)}]
        }
    }
    return $points
}

# {name x y ...} of a symbol text in @pinlist order
# xschem takes the pins by sim_pinnumber when every pin has one, otherwise in file order.
proc hoads::schematic::pins {text} {
    set found {}
    set numbered 1
    foreach {-> x1 y1 x2 y2 attributes} [regexp -all -inline -lineanchor \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            fail "a pin box of the symbol has no name: $attributes"
        }
        set number {}
        if {![regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number]} {
            set numbered 0
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend found [list $number $name [expr {$x == round($x) ? int($x) : $x}] \
            [expr {$y == round($y) ? int($y) : $y}]]
    }
    if {$numbered} {
        set found [lsort -integer -index 0 $found]
    }
    set result {}
    foreach pin $found {
        lappend result {*}[lrange $pin 1 end]
    }
    return $result
}

proc hoads::schematic::symbol {cell} {
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    plain cell $name
    if {![llength $ports]} {
        fail "cell $name has no ports"
    }
    foreach port $ports {
        plain "port of cell $name" $port
    }
    set count [llength $ports]
    set half [expr {10 * (($count + 1) / 2) + 10}]
    set lines [header "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"]
    lappend lines "L 4 -60 -$half 60 -$half {}" "L 4 60 -$half 60 $half {}" \
        "L 4 60 $half -60 $half {}" "L 4 -60 $half -60 -$half {}"
    set boxes {}
    set labels {}
    set number 0
    foreach port $ports {x y} [box $count] {
        incr number
        set inner [expr {$x < 0 ? -60 : 60}]
        lappend lines "L 4 $x $y $inner $y {}"
        lappend boxes "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
            {name=$port dir=inout sim_pinnumber=$number}"
        if {$x < 0} {
            lappend labels "T {$port} -56 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            lappend labels "T {$port} 56 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
    }
    lappend lines {*}$boxes {*}$labels \
        "T {@name} -60 [expr {-$half - 16}] 0 0 0.2 0.2 {}" \
        "T {@symname} -60 [expr {$half + 4}] 0 0 0.2 0.2 {}" \
        "T {generated by hoads schematic from the sizing} -60 [expr {$half + 24}] 0 0 0.15 0.15 {}" ""
    join $lines \n
}

# symbol, pin points and attributes of one instance
proc hoads::schematic::placement {cell instance symbols} {
    variable devices
    set name [dict get $instance name]
    set model [dict get $instance model]
    set nets [dict get $instance pins]
    set params [dict get $instance params]
    set where "instance $name of cell [dict get $cell name]"
    plain instance $name
    plain "model of $where" $model
    foreach net $nets {
        plain "net of $where" $net
    }
    if {[llength $params] % 2} {
        fail "$where has an odd list of parameters: $params"
    }

    if {[dict get $instance kind] eq "cell"} {
        if {[llength $params]} {
            fail "$where is a cell and takes no parameters"
        }
        if {[dict exists $symbols $model]} {
            set points [dict get $symbols $model]
        } else {
            set points {}
            foreach {x y} [box [llength $nets]] {
                lappend points {} $x $y
            }
        }
        if {[llength $points] / 3 != [llength $nets]} {
            fail "$where has [llength $nets] nets and the symbol $model.sym [expr {[llength $points] / 3}] pins"
        }
        return [list $model.sym $points [list name $name]]
    }

    if {![dict exists $devices $model]} {
        fail "$where: no kit symbol is known for model $model"
    }
    set device [dict get $devices $model]
    set points [dict get $device pins]
    set carried [expr {[dict exists $device net_attributes] ? [dict get $device net_attributes] : {}}]
    set expected [expr {[llength $points] / 3 + [llength $carried]}]
    if {[llength $nets] != $expected} {
        fail "$where has [llength $nets] nets and the symbol [dict get $device symbol] takes $expected"
    }

    # the symbols write spiceprefix X ahead of the name
    if {![regexp {^[Xx](.+)$} $name -> short]} {
        fail "$where must be named X... because the kit model $model is a subcircuit"
    }
    set attributes [list name $short]
    foreach {key value} [dict get $device fixed] {
        lappend attributes $key $value
    }
    set unwritten [expr {[dict exists $device unwritten] ? [dict get $device unwritten] : {}}]
    set written [dict get $device written]
    foreach {key value} $params {
        if {$key in $unwritten} {
            continue
        }
        if {$key ni $written} {
            fail "$where sets $key, which the symbol [dict get $device symbol] does not write"
        }
        if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
            fail "$key of $where is \"$value\", not a plain number or word"
        }
        lappend attributes $key $value
    }
    set neutral [expr {[dict exists $device neutral] ? [dict get $device neutral] : {}}]
    foreach key $written {
        if {[dict exists $params $key]} {
            continue
        }
        if {![dict exists $neutral $key]} {
            fail "$where sets no $key, and the symbol [dict get $device symbol] would write its own default"
        }
        lappend attributes $key [dict get $neutral $key]
    }
    foreach key $carried net [lrange $nets end-[expr {[llength $carried] - 1}] end] {
        lappend attributes $key $net
    }
    return [list [dict get $device symbol] $points $attributes]
}

# The optional symbols holds the pins of cell symbols by cell name, as pins returns them.
# A cell not in it is taken to have the box symbol that hoads::schematic::symbol writes.
proc hoads::schematic::schematic {cell {symbols {}}} {
    variable columns
    variable pitch_x
    variable pitch_y
    variable port_x
    variable port_pitch
    set cellname [dict get $cell name]
    plain cell $cellname

    set lines [header]
    lappend lines "T {generated by hoads schematic from the sizing} $port_x -140 0 0 0.3 0.3 {}"

    set taken [dict create]
    set number 0
    foreach port [dict get $cell ports] {
        plain "port of cell $cellname" $port
        incr number
        dict set taken p$number {}
        lappend lines "C {devices/iopin.sym} $port_x [expr {$port_pitch * ($number - 1)}] 2 0 {name=p$number lab=$port}"
    }

    set labels {}
    set label 0
    set index 0
    foreach instance [dict get $cell instances] {
        lassign [placement $cell $instance $symbols] path points attributes
        set x [expr {$pitch_x * ($index % $columns)}]
        set y [expr {$pitch_y * ($index / $columns)}]
        incr index

        set name [dict get $attributes name]
        if {[dict exists $taken [string tolower $name]]} {
            fail "instance name $name is used twice in cell $cellname, or by a port or label"
        }
        dict set taken [string tolower $name] {}

        set text "C {$path} $x $y 0 0 {name=$name"
        foreach {key value} [lrange $attributes 2 end] {
            append text \n$key=$value
        }
        lappend lines "$text\n}"

        set nets [lrange [dict get $instance pins] 0 [expr {[llength $points] / 3 - 1}]]
        foreach {pin dx dy} $points net $nets {
            incr label
            set rotation [expr {$dx <= 0 ? 0 : 2}]
            lappend labels "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] $rotation 0\
                {name=l$label sig_type=std_logic lab=$net}"
        }
    }
    for {set number 1} {$number <= $label} {incr number} {
        if {[dict exists $taken l$number]} {
            fail "instance name l$number of cell $cellname is taken by a label"
        }
    }
    lappend lines {*}$labels ""
    join $lines \n
}

# A skipped cell keeps the symbol already in the folder, so its pins are read from there for
# the labels of its instances. Nothing is written when any cell fails.
proc hoads::schematic::write {folder cells skip} {
    set byname [dict create]
    foreach cell $cells {
        set name [dict get $cell name]
        plain cell $name
        if {[dict exists $byname $name]} {
            fail "cell $name is described twice"
        }
        dict set byname $name $cell
    }

    set texts [dict create]
    set symbols [dict create]
    dict for {name cell} $byname {
        if {$name in $skip} {
            set path [file join $folder $name.sym]
            if {[catch {open $path} channel]} {
                fail "cell $name is skipped but $path cannot be read"
            }
            set points [pins [read $channel]]
            close $channel
            set found {}
            foreach {pin x y} $points {
                lappend found $pin
            }
            if {$found ne [dict get $cell ports]} {
                fail "$path has the pins {$found} and cell $name the ports {[dict get $cell ports]}"
            }
        } else {
            set text [symbol $cell]
            dict set texts $name.sym $text
            set points [pins $text]
        }
        dict set symbols $name $points
    }

    dict for {name cell} $byname {
        foreach instance [dict get $cell instances] {
            if {[dict get $instance kind] ne "cell"} {
                continue
            }
            set model [dict get $instance model]
            if {![dict exists $byname $model]} {
                fail "instance [dict get $instance name] of cell $name names no known cell $model"
            }
            set ports [llength [dict get $byname $model ports]]
            if {[llength [dict get $instance pins]] != $ports} {
                fail "instance [dict get $instance name] of cell $name has\
                    [llength [dict get $instance pins]] nets and cell $model $ports ports"
            }
        }
        if {$name ni $skip} {
            dict set texts $name.sch [schematic $cell $symbols]
        }
    }

    set written {}
    foreach file [lsort [dict keys $texts]] {
        set path [file join $folder $file]
        hoads::write_file $path [dict get $texts $file]
        lappend written $path
    }
    return $written
}
