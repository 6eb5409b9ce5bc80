* alpha, extracted and cut short before its end
.subckt alpha p n b
X0 p n b sky130_fd_pr__res_high_po_1p41 l=5
Cw0 p b 1.5e-15
