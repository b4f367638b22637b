# shared procedures for the Magic layout generators

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
file mkdir build/pcells build/gds build/record

proc um {value} { return "${value}um" }

# kit devices come from the KLayout PCells, written to build/pcells and read as they are
proc pcells {cell devices} {
    global kit
    set list build/pcells/$cell.list
    set out build/pcells/$cell.gds
    set handle [open $list w]
    # every PCell cell is named after its parent too, so that cells read into one block never share a name
    foreach {name pcell params} $devices {
        set ::pcell_of($name) ${cell}_$name
        puts $handle [concat ${cell}_$name $pcell $params]
    }
    close $handle
    set ::env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
    # the kit's PCell library writes each module, preprocessed, to a fixed name in the
    # temporary folder and removes it after loading; two KLayout runs at once share that
    # name, and one can lose its module, so each cell gets a temporary folder of its own
    set ::env(TMPDIR) [file normalize build/tmp/$cell]
    file mkdir $::env(TMPDIR)
    # a GDS or pin file left from an earlier build is never read in place of this one
    file delete -force $out [string map {.gds .pins} $out]
    exec klayout -zz -r layout/pcells.py -rd list=$list -rd out=$out >@ stdout 2>@ stderr
    if {![file exists $out]} {
        error "pcells: klayout wrote no $out"
    }
    gds readonly true
    gds read $out
}

# a pin box of a PCell as the generator wrote it, moved to where the PCell is placed
proc pcell_pin {cell child name layer x y} {
    if {[info exists ::pcell_of($child)]} {
        set child $::pcell_of($child)
    }
    set handle [open build/pcells/$cell.pins]
    set found {}
    foreach line [split [read $handle] \n] {
        lassign $line owner text shape x1 y1 x2 y2
        if {$owner eq $child && $text eq $name && $shape eq "$layer.pin"} {
            set found [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
            break
        }
    }
    close $handle
    if {$found eq {}} {
        error "no pin $name on $layer in $child"
    }
    return $found
}

# a Metal1 to TopMetal1 via stack as wide as a resistor head of width um, six via rows and three
# TopVia1 rows; the PCell's default single TopVia1 alone puts 2.2 ohm in series with the resistor
proc wide_stack {width} {
    set columns [expr {int(($width - 1.0) / 0.48) + 1}]
    set top_columns [expr {int(($width - 1.6) / 0.84)}]
    if {$top_columns < 1} {
        error "wide_stack: a head of $width um is too narrow for a stack"
    }
    list b_layer Metal1 t_layer TopMetal1 vn_columns $columns vn_rows 6 vt1_columns $top_columns vt1_rows 3
}

proc start {cell} {
    global record taps ports inner_nets
    load $cell -silent
    units microns
    set record [open build/record/$cell.record w]
    set taps [open build/record/$cell.taps w]
    set ports [open build/record/$cell.ports w]
    set inner_nets [open build/record/$cell.nets w]
}

# the PCell origin goes to x y
proc place {instance child x y {orientation 0}} {
    if {[info exists ::pcell_of($child)]} {
        set child $::pcell_of($child)
    }
    box 0 0 0 0
    if {$orientation eq "0"} {
        getcell $child child 0 0 parent [um $x] [um $y]
    } else {
        getcell $child $orientation child 0 0 parent [um $x] [um $y]
    }
    identify $instance
    set ::origin($instance) [list $child $x $y $orientation]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    puts $ports [format "%s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
}

# an inner net named in the layout, so that the record and the extraction agree on it
proc net {name layer x1 y1 x2 y2} {
    global inner_nets
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    puts $inner_nets [format "%s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
}

# the generator's record: one line for each device as the schematic writes it
proc device {args} {
    global record
    puts $record [join $args]
}

# where the extraction must find each terminal of a device: the middle of the PCell's pin
proc taps {device instance terminals} {
    global taps cell
    lassign $::origin($instance) child x y orientation
    if {$orientation ne "0"} {
        error "taps of $instance: only unturned PCells are supported"
    }
    foreach {terminal layer magic_layer} $terminals {
        lassign [pcell_pin $cell $child $terminal $layer $x $y] x1 y1 x2 y2
        puts $taps [format "%s %s %s %.3f %.3f" $device $terminal $magic_layer \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

proc finish {cell} {
    global record taps ports inner_nets
    close $record
    close $taps
    close $ports
    close $inner_nets
    select top cell
    gds write build/gds/$cell.gds
}

# a point of a placed cell, in the parent's coordinates, for the orientations that getcell takes
proc transform {instance x y} {
    lassign $::origin($instance) child origin_x origin_y orientation
    switch -- $orientation {
        0 { set point [list $x $y] }
        v { set point [list $x [expr {-$y}]] }
        h { set point [list [expr {-$x}] $y] }
        180 { set point [list [expr {-$x}] [expr {-$y}]] }
        90 { set point [list $y [expr {-$x}]] }
        270 { set point [list [expr {-$y}] $x] }
        default { error "transform: orientation $orientation of $instance is not supported" }
    }
    lassign $point x y
    list [expr {$x + $origin_x}] [expr {$y + $origin_y}]
}

proc transform_box {instance x1 y1 x2 y2} {
    lassign [transform $instance $x1 $y1] ax ay
    lassign [transform $instance $x2 $y2] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc record_lines {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lsearch -all -inline -not -exact $lines {}
}

# a port box of a placed cell from its ports record: layer x1 y1 x2 y2
proc instance_port {instance port} {
    set cell [lindex $::origin($instance) 0]
    foreach line [record_lines build/record/$cell.ports] {
        lassign $line name layer x1 y1 x2 y2
        if {$name eq $port} {
            return [list $layer {*}[transform_box $instance $x1 $y1 $x2 $y2]]
        }
    }
    error "instance_port: $cell has no port $port"
}

# the devices and terminal points of a placed cell, carried into the parent's record
# Each device is named after the instance, each port net after the parent net in portmap,
# and each inner net INSTANCE_NET, labelled in the parent where the cell labels it.
proc instance_record {instance portmap} {
    global record
    set cell [lindex $::origin($instance) 0]
    foreach line [record_lines build/record/$cell.ports] {
        set port [lindex $line 0]
        if {![dict exists $portmap $port]} {
            error "instance_record: port $port of $instance ($cell) is not mapped"
        }
    }

    set labelled [dict create]
    foreach line [record_lines build/record/$cell.nets] {
        lassign $line name layer x1 y1 x2 y2
        if {[dict exists $portmap $name] || [dict exists $labelled $name]} {
            continue
        }
        net ${instance}_$name $layer {*}[transform_box $instance $x1 $y1 $x2 $y2]
        dict set labelled $name 1
    }

    foreach line [record_lines build/record/$cell.record] {
        set first_value [lsearch -glob $line *=*]
        set model [expr {$first_value < 0 ? [llength $line] - 1 : $first_value - 1}]
        set nodes {}
        foreach node [lrange $line 1 [expr {$model - 1}]] {
            if {[dict exists $portmap $node]} {
                lappend nodes [dict get $portmap $node]
            } elseif {[dict exists $labelled $node]} {
                lappend nodes ${instance}_$node
            } else {
                error "instance_record: net $node of $instance ($cell) is neither a port nor labelled"
            }
        }
        puts $record [join [list ${instance}_[lindex $line 0] {*}$nodes {*}[lrange $line $model end]]]
    }

    foreach line [record_lines build/record/$cell.taps] {
        lassign $line device terminal layer x y
        lassign [transform $instance $x $y] x y
        point ${instance}_$device $terminal $layer $x $y
    }
}

# a cell of one TopMetal2 spiral, its ports LA and LB on TopMetal1 leads below it and a substrate tie
proc spiral_cell {cell geometry {device XL1}} {
    lassign $geometry width space diameter turns
    set inductor inductor2_$cell
    pcells $cell [list \
        $inductor inductor2 [list w ${width}u s ${space}u d ${diameter}u nr_r $turns] \
        ptap1_tie ptap1 {} ]

    start $cell
    place ind $inductor 0 0
    foreach port {LA LB} {
        # a single turn needs no underpass, so its PCell ends both ports on TopMetal2, which a
        # TopVia2 row below the spiral takes down to the TopMetal1 lead
        if {[catch {pcell_pin $cell $inductor $port TopMetal1 0 0} box]} {
            lassign [pcell_pin $cell $inductor $port TopMetal2 0 0] x1 y1 x2 y2
            rect metal7 $x1 -5 $x2 0
            rect via6 [expr {$x1 + 0.5}] -4.5 [expr {$x2 - 0.5}] -2.5
            rect metal6 $x1 -8 $x2 -2
        } else {
            lassign $box x1 y1 x2 y2
            rect metal6 $x1 -8 $x2 0
        }
        pin $port metal6 $x1 -8 $x2 -6
    }

    # substrate tie between the leads
    place tie ptap1_tie -0.39 -7.0
    rect metal1 -0.5 -7.1 0.5 -6.1
    pin sub metal1 -0.5 -7.1 0.5 -6.1

    device $device LA LB sub inductor2 w=${width}u s=${space}u d=${diameter}u nr_r=$turns
    finish $cell
}

# a cell of a cap_cmim of square units, top plates on TopMetal1 joined as port a along their lower
# edges, bottom plates on Metal5 joined as port b along their upper edges
proc mim_cell {cell side units} {
    pcells $cell [list unit_mim cmim [list w ${side}u l ${side}u]]
    start $cell
    set pitch [expr {$side + 2.5}]
    set right [expr {($units - 1) * $pitch + $side}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$unit * $pitch}]
        place c$unit unit_mim $x 0
        rect metal6 [expr {$x + 2}] -3 [expr {$x + $side - 2}] 2
    }
    rect metal6 0 -7 $right -3
    rect metal5 -0.6 [expr {$side + 0.6}] [expr {$right + 0.6}] [expr {$side + 4.6}]
    pin a metal6 0 -7 $right -5
    pin b metal5 -0.6 [expr {$side + 2.6}] [expr {$right + 0.6}] [expr {$side + 4.6}]
    for {set unit 0} {$unit < $units} {incr unit} {
        device XC_$unit a b cap_cmim w=${side}u l=${side}u
        cmim_points XC_$unit [expr {$unit * $pitch}] 0 $side $side
    }
    finish $cell
}

# a terminal point that the generator places itself, where the PCell writes no named pin
proc point {device terminal layer x y} {
    global taps
    puts $taps [format "%s %s %s %.3f %.3f" $device $terminal $layer $x $y]
}

# an rppd placed unturned at x y with b 0: its heads are Metal1 from 0.13 um to 0.43 um beyond
# each end of the body, A the lower head and B the upper one
proc rppd_points {device x y width length} {
    set middle [expr {$x + $width / 2.0}]
    point $device A metal1 $middle [expr {$y - 0.28}]
    point $device B metal1 $middle [expr {$y + $length + 0.28}]
}

# a cmim placed unturned at x y: the top plate A on TopMetal1 and the bottom plate B on Metal5,
# both tapped at the middle of the plate
proc cmim_points {device x y width length} {
    set middle_x [expr {$x + $width / 2.0}]
    set middle_y [expr {$y + $length / 2.0}]
    point $device A metal6 $middle_x $middle_y
    point $device B metal5 $middle_x $middle_y
}

# a one-finger MOS placed unturned at x y: its Metal1 strips over the diffusion, 0.16 um wide at
# 0.07 um from the left edge and 0.11 um beyond the gate, named left and right (S or D)
proc mos_points {device x y width length left right} {
    set middle_y [expr {$y + $width / 2.0}]
    point $device $left metal1 [expr {$x + 0.15}] $middle_y
    point $device $right metal1 [expr {$x + $length + 0.53}] $middle_y
}
