# the pad collector capacitor of the block, from the sizing
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl
mim_cell pad_collector {*}[hoads::netlist::mim [dict get $sizes pad_collector]]
