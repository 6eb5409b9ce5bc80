* balance_one_finger, one inner finger of pair_converter with its source on x
.subckt balance_one_finger d g x b
XA1 d g x b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends balance_one_finger
