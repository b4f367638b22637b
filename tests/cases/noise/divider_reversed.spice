* the same divider with 100 ohm in series and 300 ohm in shunt: F = 1 + 100/50 + 150^2 / (50 x 300)
* = 4.5, of which the series resistor gives 2 and the shunt resistor 1.5
.subckt distributed_lna in out vcc vss
RXRdi in out 100
Rw1 out vss 300
.ends distributed_lna
