kind = "analog"

[[corner]]
name = "typical"

[[corner]]
name = "slow"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 9.0
unit = "dB"
at = {vdd = [1.8, 2.2]}

[[spec]]
name = "power"
figure = "dc.power_mw"
max = 30.0

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 9.0
samples = 3

[[spec]]
name = "flat"
figure = "ac.flat_ghz"
min = 9.4
stretch = true
