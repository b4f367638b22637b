# magic part of the own extraction: wiring capacitance of a cell with every spiral reduced to its ports,
# and wiring resistance up to every device terminal that the generator recorded
# run with the cell name in $cell, from the project root

set root [pwd]
set folder [file join $root build extract $cell]
file mkdir $folder
units microns

# not read-only: a flattened read-only cell comes out with its capacitance scaled wrong
gds read build/gds/$cell.gds
load $cell -silent

# magic sees an inductor2 as plain metal with its ports shorted, so the PCell goes and only the drawn leads stay
# A block holds its spirals one level down or more, in cells that several instances share.
proc drop_spirals {parent} {
    load $parent -silent
    select top cell
    set inner {}
    foreach instance [instance list children] {
        select cell $instance
        set child [instance list celldef]
        if {[string match *inductor2_* $child]} {
            delete
            incr ::spirals
        } else {
            lappend inner $child
        }
        select clear
    }
    foreach child [lsort -unique $inner] {
        drop_spirals $child
    }
}
set spirals 0
drop_spirals $cell
load $cell -silent
puts "spiral cells reduced to their ports: $spirals"

# capacitance
source layout/flat_capacitance.tcl
flat_capacitance $cell $folder magic.spice

set handle [open build/record/$cell.taps]
set taps [split [string trim [read $handle]] \n]
close $handle
if {$taps eq {}} {
    return
}

# resistance, on a copy reduced to metal and vias
# The copy keeps only the cell's own labels, because a PCell's texts (C, B, E and its area
# parameter) would otherwise name the network's nodes, with characters that SPICE cannot read.
# Magic finds one unconnected emitter in an npn13G2, so its devices are erased and the contacts left
# as metal1. The bodies of resistors, capacitors and transistors go too, so that no device joins two
# nets. Each terminal gets a label at its point, which extresist makes a node.
load $cell -silent
select top cell
flatten -dotoplabels -nolabels ${cell}_wires
load ${cell}_wires -silent
select top cell
box values {*}[box values]
erase pwell,pbase,ndiff,nemitter,gec,nec,pbc,psd,ptap
erase ppolyres,mimcap,mimcc,pmos,nmos,pdiff,nwell,ntap,dnwell
set tap_names {}
foreach tap $taps {
    lassign $tap device terminal layer x y
    box ${x}um ${y}um ${x}um ${y}um
    label ${device}_$terminal c $layer
    lappend tap_names ${device}_$terminal
}

proc ext_records {path kind} {
    set handle [open $path]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $kind} {
            lappend found $line
        }
    }
    close $handle
    return $found
}

cd $folder
extract do local
extract all

# extresist leaves out a net without a port, so every named inner net gets one at magic's node for it.
# The port takes another name, because extresist writes two nodes of one name where the net label stays.
set scale [expr {[lindex [lindex [ext_records ${cell}_wires.ext scale] 0] 3] / 100.0}]
set ports [lmap record [ext_records ${cell}_wires.ext port] {lindex $record 1}]
foreach record [ext_records ${cell}_wires.ext node] {
    lassign $record - name - - node_x node_y type
    if {[regexp {^[a-z]+_n?\d+_n?\d+#$} $name] || $name in $ports || $name in $tap_names} {
        continue
    }
    box [expr {$node_x * $scale}]um [expr {$node_y * $scale}]um [expr {$node_x * $scale}]um [expr {$node_y * $scale}]um
    label ${name}_tap c $type
    port make
}
extract all
extresist all
cd $root
