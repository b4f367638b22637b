# spiral of a full section of both lines, from the sizing
source layout/common.tcl
source build/size/sizes.tcl
spiral_cell line_full [dict get $sizes full] XLine
