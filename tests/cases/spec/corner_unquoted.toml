kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = tt
hbt = "typ"
res = "typ"
cap = "typ"
vdd = 2.0
temp = 27
