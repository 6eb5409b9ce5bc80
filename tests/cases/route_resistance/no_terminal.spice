* route resistance case: no transistor on out
.subckt route out in vss
R1 out out__1 2
X1 out__1 vss vss sky130_fd_pr__res_high_po_1p41 l=5
.ends route
