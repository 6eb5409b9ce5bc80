generator mirror
finger_width 2
length 1
reference 0
outputs {3 4}
cascode 0
