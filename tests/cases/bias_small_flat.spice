* bias_small_flat, a flat bias tree as extraction writes it, with drain and source exchanged on X2, X4 and X8, vcm in two pieces, and fingers on branch nets that belong to no branch
.subckt bias_tree vdd vss iref tail_converter tail_buffer vcm tail_gate vcas
X0 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X1 pfet_gate iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X2 vss iref pfet_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X3 vcm iref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X4 vss iref vcm__1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X6 pfet_gate pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X7 tail_gate pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X8 vdd pfet_gate tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X9 vcas pfet_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X10 vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X11 x11_inner tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X12 tail_gate vcas x11_inner vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X13 x13_inner tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X14 tail_converter vcas x13_inner vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X15 x15_inner tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X16 tail_buffer vcas x15_inner vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X17 pfet_gate iref vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X18 tail_gate vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X19 vcas pfet_gate vcas vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
R0 vdd vcm 2.5k
R1 vcm vcm__1 1
C0 tail_gate vss 2p
C1 x13_inner vss 1f
.ends bias_tree
