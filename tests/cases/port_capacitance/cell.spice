* cell of the port capacitance tests, extracted by Magic
.subckt cell top bottom b
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 top bottom 1.5e-15
Cw1 bottom top 0.5e-15
Cw2 top net_1_2 2e-15
Cw3 net_1_2 net_3_4 7e-15
Cw4 bottom untied_substrate 3f
Cw5 b top 250a
Rsubstrate untied_substrate 0 1m
.ends cell
