generator resarray
width 0.35
segment_length 24.15
segments 2
resistors 2
connection series
ends opposite
ring_width 0.5
