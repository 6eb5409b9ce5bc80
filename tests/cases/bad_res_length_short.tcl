generator resarray
width 0.35
segment_length 0.505
segments 4
resistors 2
connection parallel
