set nx 1
set spiral_full_henry 1.6e-9
