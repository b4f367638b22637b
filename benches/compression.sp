* compression bench of distributed_lna: 6 GHz at eight drive levels, 20 periods each, from the
* operating point
* The source's open-circuit amplitude for an available power P into 50 ohm is sqrt(8 x 50 x P):
* -35, -30, -25, -20, -15, -10, -5 and 0 dBm give the amplitudes of the staircase below.
Vcc vcc 0 {vdd}
Bsource source 0 V = pwl(time, 0, 0.011247, 3.3333n, 0.011247, 3.3433n, 0.02, 6.6667n, 0.02,
+ 6.6767n, 0.035566, 10n, 0.035566, 10.01n, 0.063246, 13.333n, 0.063246, 13.343n, 0.11247,
+ 16.667n, 0.11247, 16.677n, 0.2, 20n, 0.2, 20.01n, 0.35566, 23.333n, 0.35566, 23.343n, 0.63246,
+ 26.667n, 0.63246) * sin(2 * pi * 6e9 * time)
Rs source in 50
Xdut in out vcc 0 distributed_lna
Rl out 0 50
.control
set wr_singlescale
echo "levels = -35 -30 -25 -20 -15 -10 -5 0" > levels.txt
tran 2p 26.667n
linearize v(out)
wrdata drive.txt v(out)
.endc
.end
