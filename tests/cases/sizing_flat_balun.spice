* flat balun for the trim netlist test: CF and CB as MIM devices, op1 in two pieces
.subckt balun vdd vss iref in outp outn
xc1 in op1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2 op1__2 in sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3 vss on1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4 vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
r1 vdd on1 450
.ends balun
