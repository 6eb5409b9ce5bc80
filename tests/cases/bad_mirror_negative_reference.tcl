generator mirror
finger_width 4
length 1
reference -1
outputs {4}
