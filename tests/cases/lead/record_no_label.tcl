set sweeps {before {sweep {0.0 {1.0 44.0}}}}
