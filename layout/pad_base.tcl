# the pad base capacitor of the block, from the sizing
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl
# a padding that the sizing leaves out is drawn at the least size, so that the cell still builds;
# the block does not place it
mim_cell pad_base {*}[hoads::netlist::mim [expr {max([dict get $sizes pad_base], [hoads::netlist::mim_least])}]]
