generator resarray
width 0.35
segment_length 7.405
segments 6
resistors 2
connection series
ring_width 0.5
