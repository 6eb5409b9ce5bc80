* beta, extracted by Magic
.subckt beta top bottom dummy
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 bottom dummy 2.5e-15
.ends beta
