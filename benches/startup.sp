* startup bench of distributed_lna: vcc ramps from 0 V with every capacitor discharged, fast and slow
.param ramp = 1u
Vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut in out vcc 0 distributed_lna
Rin in 0 50
Rout out 0 50
.control
set filetype = ascii
op
print all > op.txt

* ramps keep only the supply and the lv MOS terminals
* The list comes from cells.spice, which signoff writes beside the deck and hands to the post
* script too. ngspice ignores the exit status of shell, but a failed listing leaves no vectors.ngs
* and the source then ends the run with an error. sourcepath is cleared first because it holds
* the project root, where a stray vectors.ngs would stand in for a failed list.
shell tclsh $ROOT/benches/figures.tcl startup_save . cells.spice
unset sourcepath
source vectors.ngs
save $vectors
tran 5n 5u uic
write fast.raw all

* reset drops the saved list, so it is given again
* The step is held to 50 ns, because the servo bias's core turns on within about 0.3 us of the slow
* ramp, and at 200 ns the trapezoidal rule stopped there with a time step too small.
alterparam ramp = 100u
reset
save $vectors
tran 50n 110u uic
write slow.raw all
.endc
.end
