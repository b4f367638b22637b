* a bench of one line
Vcc supply 0 {vdd}
.end
