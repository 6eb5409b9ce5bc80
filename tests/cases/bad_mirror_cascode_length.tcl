generator mirror
finger_width 4
length 1
reference 2
outputs {4}
cascode 1
cascode_length 0.3
