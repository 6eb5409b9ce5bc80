generator mirror
device sky130_fd_pr__pfet_01v8_lvt
finger_width 8
length 1
unit_fingers 2
reference 2
outputs {10 1}
cascode 0
ring_width 0.5
