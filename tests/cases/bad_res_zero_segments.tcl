generator resarray
width 1.41
segment_length 4
segments 0
resistors 2
connection parallel
