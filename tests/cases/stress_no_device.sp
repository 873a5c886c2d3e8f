* a netlist with no thin-oxide device
r1 a 0 1k
v1 a 0 1
.end
