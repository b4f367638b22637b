kind = "analog"

[[corner]]
name = "typical"

[[corner]]
name = "slow"

[[spec]]
name = "power"
figure = "dc.power_mw"
max = 30.0

[[spec]]
name = "area"
figure = "block.area_um2"
max = 800000.0
