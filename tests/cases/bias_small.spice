* bias_small, the least hierarchical bias tree that the bias bench can sense, its unit FETs two levels down
.subckt unit_nfet d g s b
XM d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=4
.ends unit_nfet

.subckt unit_cascode d g c s b
XL inner g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XU d c inner b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends unit_cascode

* out1_2 is named with its source on out1
.subckt small_reference in out1 out2 s b
Xdummy s b b b unit_nfet
Xin in in s b unit_nfet
Xout1_1 out1 in s b unit_nfet
Xout1_2 s in out1 b unit_nfet
Xout2_1 out2 in s b unit_nfet
.ends small_reference

.subckt small_pfet in out1 out2 s b
Xdummy s b b b sky130_fd_pr__pfet_01v8_lvt w=2 l=2
Xin in in s b sky130_fd_pr__pfet_01v8_lvt w=2 l=2
Xout1_1 out1 in s b sky130_fd_pr__pfet_01v8_lvt w=2 l=2
Xout1_2 out1 in s b sky130_fd_pr__pfet_01v8_lvt w=2 l=2
Xout2_1 out2 in s b sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends small_pfet

.subckt small_tail in out1 vcas s b
Xin in in vcas s b unit_cascode
Xout1 out1 in vcas s b unit_cascode
.ends small_tail

.subckt bias_tree vdd vss iref tail_converter tail_buffer vcm tail_gate vcas
Xreference iref pfet_gate vcm vss vss small_reference
Rvcm_drop vdd vcm 2.5k
Xsource pfet_gate tail_gate vcas vdd vdd small_pfet
Xcascode_bias vcas vcas vss vss unit_nfet
Xtail_converter tail_gate tail_converter vcas vss vss small_tail
Xtail_buffer tail_gate tail_buffer vcas vss vss small_tail
Ctail_gate tail_gate vss 2p
.ends bias_tree
