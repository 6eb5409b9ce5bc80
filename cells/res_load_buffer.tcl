generator resarray
width 1.41
segment_length 5.395
segments 10
resistors 2
connection parallel
ends opposite
ring_width 0.5
