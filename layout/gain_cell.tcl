# npn13G2 cascode: common emitter below, common base above, same emitter count
source layout/common.tcl

set cell gain_cell
set npn npn13G2_nx$nx

pcells $cell [list \
    $npn npn13G2 [list Nx $nx] \
    ptap1_tie ptap1 {} ]

start $cell

# device geometry of the PCell, origin at its first emitter
set right [expr {1.85 * ($nx - 1) + 0.925}]
set pitch 8.5

place qce $npn 0 0
place qcb $npn 0 $pitch

# common emitter: base down to the input
rect metal1 -0.975 -4.6 [expr {$right + 0.05}] -1.02
pin in metal1 -0.975 -4.6 [expr {$right + 0.05}] -4.1

# common emitter: emitter plate left to ground, substrate tie beside it
rect metal2 -6.0 -0.785 -0.925 0.77
place tie ptap1_tie -5.6 -0.4
rect metal1 -5.7 -0.5 -4.7 0.5
rect via1 -5.6 -0.4 -4.8 0.4
pin vss metal2 -6.0 -0.785 -5.8 0.77

# collector of the common emitter up to the common-base emitter
rect metal1 -0.925 1.02 $right 4.9
rect via1 -0.7 4.1 [expr {$right - 0.2}] 4.8
rect metal2 -0.925 4.0 $right [expr {$pitch - 0.7}]
net mid metal2 -0.925 4.0 $right 4.9

# common base: base plate under the whole base strip, out to the right
# Resistance in the common-base device's base turns its emitter impedance
# inductive and works against stability, so the plate is kept wide.
set base_bottom 5.2
set base_top [expr {$pitch - 1.02}]
rect metal1 -0.975 $base_bottom [expr {$right + 5.0}] $base_top
pin casc metal1 [expr {$right + 4.4}] $base_bottom [expr {$right + 5.0}] $base_top
rect metal1 -0.925 [expr {$pitch + 1.02}] $right [expr {$pitch + 5.0}]
pin out metal1 -0.925 [expr {$pitch + 4.5}] $right [expr {$pitch + 5.0}]

device XQ1 mid in vss vss npn13G2 Nx=$nx le=0.9u we=0.07u
device XQ2 out casc mid vss npn13G2 Nx=$nx le=0.9u we=0.07u
taps XQ1 qce {C Metal1 metal1 B Metal1 metal1 E Metal2 metal2}
taps XQ2 qcb {C Metal1 metal1 B Metal1 metal1 E Metal2 metal2}

finish $cell
