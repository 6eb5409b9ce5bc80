generator resarray
width 0.35
segment_length 7.405
segments 12
resistors 1
connection series
ring_width 0.5
