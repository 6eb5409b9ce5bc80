* cell of the port capacitance tests whose wiring touches no port
.subckt cell top bottom b
Cw0 net_1_2 net_3_4 1e-15
.ends cell
