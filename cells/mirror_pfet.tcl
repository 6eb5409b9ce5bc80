generator mirror
device sky130_fd_pr__pfet_01v8_lvt
finger_width 8
length 2
unit_fingers 2
reference 4
outputs {10 2}
cascode 0
ring_width 0.5
