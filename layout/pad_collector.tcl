# the pad collector capacitor of the block, from the sizing
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl
# a padding that the sizing leaves out is drawn at the least size, so that the cell still builds;
# the block does not place it
mim_cell pad_collector {*}[hoads::netlist::mim [expr {max([dict get $sizes pad_collector], [hoads::netlist::mim_least])}]]
