generator guardring
tap ntap
width 3
height 3
ring_width 0.3
