generator pair
device sky130_fd_pr__nfet_01v8_lvt
finger_width 8
length 0.35
fingers_a 16
fingers_b 16
rows 2
