* route resistance case: a resistor from a piece of out to vss
.subckt route out in vss
R1 out out__1 2
R2 out__1 vss 1
X1 out__1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends route
