* alpha, extracted with its ports in another order
.subckt alpha n p b
X0 p n b sky130_fd_pr__res_high_po_1p41 l=5
.ends alpha
