kind = "analog"

[[corner]]
name = "typical"

# 0.85 and 1.15 of a sized line delay of 60 ps
[[spec]]
name = "line_delay"
figure = "bandedge.line_delay_ps"
min = 51.0
max = 69.0
unit = "ps"
