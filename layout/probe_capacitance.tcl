# magic's capacitance of a whole cell with its spirals kept, unlike layout/extract.tcl
# run with the GDS in $gds, the cell in $cell and an output folder in $folder

source layout/flat_capacitance.tcl
units microns
gds read $gds
load $cell -silent
flat_capacitance $cell $folder probe.spice
