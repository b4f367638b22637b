* a loop of subcircuits
.subckt loop a
Xinner a loop
.ends loop
