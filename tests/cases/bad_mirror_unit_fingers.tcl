generator mirror
finger_width 4
length 1
unit_fingers 3
reference 2
outputs {4}
