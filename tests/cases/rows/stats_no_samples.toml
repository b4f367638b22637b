kind = "analog"

[[corner]]
name = "typical"

[[corner]]
name = "slow"

[[spec]]
name = "power_spread"
figure = "dc.power_mw"
max = 30.0
statistic = "3sigma"
corners = ["slow"]

[[spec]]
name = "gain_spread"
figure = "ac.gain_db"
min = 9.0
samples = 3
statistic = "3sigma"
corners = ["typical", "slow"]

[[spec]]
name = "band_spread"
figure = "ac.edge_ghz"
min = 9.54
max = 15.9
samples = 3
statistic = "3sigma"
