# a record without the sweeps
set something {}
