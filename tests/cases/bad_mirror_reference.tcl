generator mirror
finger_width 4
length 1
reference 0
outputs {4}
