.subckt supply_wire a b
* bond wire and trace in vdd, damped by its own loss
rwire a mid 0.5
lwire mid b 1n
.ends supply_wire

.subckt ground_return a b l=0.2n
* several downbonds to a grounded paddle
rreturn a mid 0.05
lreturn mid b {l}
.ends ground_return
