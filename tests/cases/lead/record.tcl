set sweeps {before {label {block A} sweep {0.0 {1.003 44.76} 2e-11 {0.709 44.66}}} after {label {block B} sweep {0.0 {1.2 45.0} 5e-11 {1.08 44.0}}}}
