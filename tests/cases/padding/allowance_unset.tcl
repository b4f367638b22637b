set padding {b0 3e-15}
