* dc bench of distributed_lna: supply power and the collector-emitter voltage of every HBT
Vcc vcc 0 {vdd}
Xdut in out vcc 0 distributed_lna
Rin in 0 50
Rout out 0 50
.control
op
print all > op.txt
let pdc_mw = -i(Vcc) * v(vcc) * 1000
echo "pdc_mw = $&pdc_mw"
.endc
.end
