* beta as its generator writes it
.subckt beta top bottom dummy
XA1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
