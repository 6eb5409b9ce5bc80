generator resarray
width 1.41
segment_length 5.31
segments 10
resistors 2
connection parallel
ring_width 0.5
