# a first estimate
set nx 3
set spiral_full_henry 1.6e-9
