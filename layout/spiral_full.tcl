# TopMetal2 spiral of 1.6 nH, the first spiral cell, ports on TopMetal1 below it
source layout/common.tcl
spiral_cell spiral_full $spiral_full
