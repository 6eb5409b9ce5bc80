generator resarray
width 0.35
segment_length 4.06
segments 4
resistors 1
connection series
ring_width 0.5
