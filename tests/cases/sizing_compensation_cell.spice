* mim_compensation as an extraction writes it, CF of 4 and CB of 8 units, two
* dummies and wiring: 2 fF from op1 to on1, 1 fF from in to on1 and 3 fF
* from in to vss, as the balun connects the ports.
.subckt mim_compensation top1 bottom1 top2 bottom2 dummy
X0 dummy dummy sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 bottom1 top1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 bottom2 top2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X10 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X11 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X12 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X13 dummy dummy sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 top1 top2 2f
Cw1 bottom1 top2 1f
Cw2 bottom1 bottom2 3f
.ends mim_compensation
