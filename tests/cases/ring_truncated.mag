magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -100 467 500 500
rect -100 433 -57 467
rect 457 433 500 467
rect -100 400 500 433
rect -100 -33 500 0
rect -100 -67 -57 -33
rect 457 -67 500 -33
