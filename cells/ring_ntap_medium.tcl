generator guardring
tap ntap
width 6
height 4
ring_width 0.48
