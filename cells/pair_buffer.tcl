generator pair
device sky130_fd_pr__nfet_01v8_lvt
finger_width 4
length 0.35
fingers_a 8
fingers_b 8
rows 2
