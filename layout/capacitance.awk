# total capacitance of an ext2spice netlist in fF
/^C/ {
    value = $4
    if (value ~ /f$/) scale = 1
    else if (value ~ /p$/) scale = 1000
    else if (value ~ /a$/) scale = 0.001
    else { print "capacitance: value not understood: " $0 > "/dev/stderr"; failed = 1; exit 1 }
    sub(/[fpa]$/, "", value)
    total += value * scale
    count++
}
END {
    if (failed) exit 1
    if (!count) { print "capacitance: no capacitor in " FILENAME > "/dev/stderr"; exit 1 }
    printf "spiral_full %s: %.2f fF in magic\n", run, total
}
