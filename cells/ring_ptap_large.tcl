generator guardring
tap ptap
width 14
height 8
ring_width 0.7
