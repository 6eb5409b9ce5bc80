* alpha as its generator writes it
.subckt alpha p n b
XR1 p n b sky130_fd_pr__res_high_po_1p41 l=5
.ends
