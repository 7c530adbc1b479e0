.subckt supply_wire a b
* bond wire and trace in vdd, damped by its own loss
rwire a mid 0.5
lwire mid b 1n
.ends supply_wire

.subckt ground_return a b
* several downbonds to a grounded paddle
rreturn a mid 0.05
lreturn mid b 0.2n
.ends ground_return
