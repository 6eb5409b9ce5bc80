generator mirror
device sky130_fd_pr__nfet_01v8_lvt
finger_width 4
length 0.5
unit_fingers 2
reference 1
outputs {12 22}
cascode 1
cascode_length 0.35
ring_width 0.7
