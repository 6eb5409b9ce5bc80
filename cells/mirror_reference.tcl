generator mirror
device sky130_fd_pr__nfet_01v8_lvt
finger_width 4
length 4
unit_fingers 2
reference 1
outputs {4 2}
cascode 0
ring_width 0.5
