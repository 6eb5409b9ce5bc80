* route resistance case: an unbalanced bridge, which no series and parallel sum reduces
.subckt bridge out vss
R1 out out__a 1
R2 out out__b 2
R3 out__a out__b 3
R4 out__a out__t 4
R5 out__b out__t 5
X1 out__t vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends bridge
