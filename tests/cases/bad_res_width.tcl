generator resarray
width 1.0
segment_length 4
segments 4
resistors 2
connection parallel
