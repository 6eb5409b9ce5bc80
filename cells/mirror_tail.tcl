generator mirror
device sky130_fd_pr__nfet_01v8_lvt
finger_width 8
length 1
unit_fingers 2
reference 2
outputs {11 24}
cascode 1
cascode_length 0.5
ring_width 0.7
