* route resistance case: 2 ohm to a branch, then 3 and 6 ohm in parallel to two drains
.subckt route out in vss
R1 out out__1 2
R2 out__1 out__2 3
R3 out__1 out__3 6
R4 in in__1 5
X1 out__2 in__1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 out__3 in__1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X3 out__1 vss vss sky130_fd_pr__res_high_po_1p41 l=5
.ends route
