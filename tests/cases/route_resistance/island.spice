* route resistance case: two pieces of out tied to each other and to nothing else
.subckt route out in vss
R1 out out__1 2
R2 out__4 out__5 1
X1 out__1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends route
