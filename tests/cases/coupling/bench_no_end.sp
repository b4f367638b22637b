* a bench without its end
Vcc supply 0 {vdd}
