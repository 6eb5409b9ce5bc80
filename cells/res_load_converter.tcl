generator resarray
width 1.41
segment_length 14.40
segments 6
resistors 2
connection parallel
ring_width 0.5
