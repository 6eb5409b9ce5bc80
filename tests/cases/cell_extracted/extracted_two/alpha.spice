* alpha, extracted with a second subcircuit in the file
.subckt alpha p n b
X0 p n b sky130_fd_pr__res_high_po_1p41 l=5
.ends alpha
.subckt alpha_stray p n b
.ends alpha_stray
