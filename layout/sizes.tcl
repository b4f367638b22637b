# the gain cell's emitter count from the sizing of the default spec (doc/sizing.md); the block puts
# two of these cells in parallel in each section
set nx 10

# a full section of a 50 ohm line with its cutoff at 10 GHz, the first spiral cell
set spiral_full_henry 1.6e-9
