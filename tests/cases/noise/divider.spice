* a series resistor of 50 ohm and a shunt resistor of 100 ohm at the output, named as the block's
* resistor across Lb1 and a wire: with a noiseless 50 ohm source and load at 290 K, F = 1 + 50/50
* + (50 + 50)^2 / (50 x 100) = 4, of which the series resistor gives 1 and the shunt resistor 2
.subckt distributed_lna in out vcc vss
RXRdi in out 50
Rw1 out vss 100
.ends distributed_lna
