# magic's capacitance of a whole cell with its spirals kept, unlike layout/extract.tcl
# run with the GDS in $gds, the cell in $cell and an output folder in $folder

units microns
gds read $gds
load $cell -silent
select top cell
flatten ${cell}_probe
load ${cell}_probe -silent
file mkdir $folder
cd $folder
extract do local
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o probe.spice ${cell}_probe
