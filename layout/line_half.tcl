# spiral of the half sections at the ends of both lines, from the sizing
source layout/common.tcl
source build/size/sizes.tcl
spiral_cell line_half [dict get $sizes half] XLine
