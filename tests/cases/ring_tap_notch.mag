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
rect -100 -100 200 -67
rect 260 -100 500 -67
rect -100 380 0 400
rect -100 20 -67 380
rect -33 20 0 380
rect -100 0 0 20
rect 400 380 500 400
rect 400 20 433 380
rect 467 20 500 380
rect 400 0 500 20
<< psubdiffcont >>
rect -57 433 457 467
rect -57 -67 457 -33
rect -67 20 -33 380
rect 433 20 467 380
<< metal1 >>
rect -100 400 500 500
rect -100 -100 500 0
rect -100 0 0 400
rect 400 0 500 400
<< labels >>
flabel metal1 -100 -100 500 0 0 FreeSans 1 0 0 0 b
port 1 nsew
<< end >>
