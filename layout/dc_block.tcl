# the dc block capacitor of the block, from the sizing
source layout/common.tcl
source lib/hoads/netlist.tcl
source build/size/sizes.tcl
mim_cell dc_block {*}[hoads::netlist::mim [dict get $sizes block_in]]
