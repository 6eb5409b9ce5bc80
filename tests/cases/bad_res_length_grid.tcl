generator resarray
width 1.41
segment_length 4.0025
segments 4
resistors 2
connection parallel
