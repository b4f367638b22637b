# magic's flat capacitance netlist of the loaded cell, written as $output in $folder
proc flat_capacitance {cell folder output} {
    set here [pwd]
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat -silent
    file mkdir $folder
    cd $folder
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $output ${cell}_flat
    cd $here
}
