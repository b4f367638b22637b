set power_spread {label {a run} point {fast temp=125 vdd=2.2} samples 20 added -0.75
    extracted {low 26.0 high 29.0 mean 27.5 sigma 0.5 ratio 0.0181818 pdc 27.5}
    schematic {low 26.8 high 29.8 mean 28.3 sigma 0.5 ratio 0.0176678 pdc 28.x}}
