generator resarray
width 1.41
segment_length 9.65
segments 1
resistors 1
connection series
ring_width 0.5
