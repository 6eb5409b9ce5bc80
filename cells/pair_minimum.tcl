generator pair
device sky130_fd_pr__nfet_01v8_lvt
finger_width 0.42
length 0.35
fingers_a 2
fingers_b 2
rows 1
