set wiring {b0 3e-15 b1 1.6e-14 b2 1.3e-14 b3 4e-15 d0 6e-15 d1 7e-15 d2 9e-15 d3 9e-15}
