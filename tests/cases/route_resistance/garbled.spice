* route resistance case: a resistor without a number
.subckt route out in vss
R1 out out__1 two
X1 out__1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends route
