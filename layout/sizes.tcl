# first estimates ahead of the sizing step
# about 4 mA a cell, about 1 mA an emitter
set nx 4

# a full section of a 50 ohm line with its cutoff at 10 GHz
set spiral_full_henry 1.6e-9
