set nx 4
set spiral_full_henry 1.6nH
