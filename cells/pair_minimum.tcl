generator pair
device sky130_fd_pr__nfet_01v8_lvt
finger_width 0.42
length 0.35
fingers_a 4
fingers_b 4
rows 1
ring_width 0.29
