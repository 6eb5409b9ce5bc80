generator guardring
tap ptap
width 2
height 2
ring_width 0.29
