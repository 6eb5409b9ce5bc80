generator pair
device sky130_fd_pr__nfet_01v8_lvt
finger_width 4
length 0.35
fingers_a 12
fingers_b 12
rows 2
