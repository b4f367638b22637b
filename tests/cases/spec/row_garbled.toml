kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
hbt = "typ"
res = "typ"
cap = "typ"
vdd = 2.0
temp = 27

[[spec]]
name = "pdc"
figure = "dc.pdc_mw"
max = 30 mW
unit = "mW"
