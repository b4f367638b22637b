# magic part of the own extraction: wiring capacitance of a cell with every spiral reduced to its ports
# run with the cell name in $cell, from the project root

file mkdir build/extract/$cell
# not read-only: a flattened read-only cell comes out with its capacitance scaled wrong
gds read build/gds/$cell.gds
load $cell -silent

# magic sees an inductor2 as plain metal with its ports shorted, so the PCell goes and only the drawn leads stay
set spirals 0
select top cell
foreach instance [instance list children] {
    select cell $instance
    if {[string match inductor2_* [instance list celldef]]} {
        delete
        incr spirals
    }
    select clear
}
select top cell
flatten ${cell}_flat
load ${cell}_flat -silent

cd build/extract/$cell
extract do local
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o magic.spice ${cell}_flat
puts "spiral cells reduced to their ports: $spirals"
