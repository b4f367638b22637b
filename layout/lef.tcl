# the LEF abstract of a cell from its GDS, run with the cell name in $cell, from the project root

set out build/lef/$cell.lef
file mkdir build/lef
file delete -force $out
units microns

gds readonly true
gds read build/gds/$cell.gds
load $cell -silent
select top cell

# port order of the symbol
set handle [open xschem/$cell.sym]
set symbol [read $handle]
close $handle
set numbered {}
foreach {-> attributes} [regexp -all -inline -lineanchor {^B 5 \S+ \S+ \S+ \S+ \{([^\}]*)\}} $symbol] {
    if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]
            || ![regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number]} {
        error "xschem/$cell.sym: a pin without name or sim_pinnumber: $attributes"
    }
    lappend numbered [list $number $name]
}
set names {}
foreach pin [lsort -integer -index 0 $numbered] {
    lappend names [lindex $pin 1]
}
if {$names eq {}} {
    error "xschem/$cell.sym has no pins"
}

# ports in the symbol's order
# Magic reports a failed port command without raising an error, so every step is checked by
# reading the index back. The indices are moved out of the way first, because two ports
# can't share one.
set spare 1000
foreach name $names {
    if {[port $name index] eq ""} {
        findlabel $name
        port make $spare
        select top cell
    } else {
        port $name index $spare
    }
    if {[port $name index] != $spare} {
        error "$cell: no port and no single label $name"
    }
    incr spare
}
set index 0
foreach name $names {
    incr index
    port $name index $index
    if {[port $name index] != $index} {
        error "$cell: port $name did not take index $index"
    }
}
if {[port last] != $index} {
    error "$cell: the layout has ports beyond [join $names {, }]"
}

# abstract with every other piece of metal hidden under OBS
# Note that -hide cuts each OBS back by the layer's spacing around every pin, so the pin's own
# metal within that ring lies under neither its PIN nor an OBS.
lef write $out -hide

# generator line
set handle [open $out]
set text [read $handle]
close $handle
set handle [open $out w]
puts -nonewline $handle "# written by layout/lef.tcl (Magic lef write -hide) from build/gds/$cell.gds\n$text"
close $handle
