magic
tech sky130A
timestamp 0
<< nwell >>
rect -68 -68 268 268
<< nsubdiff >>
rect -50 200 250 250
rect -50 -50 250 0
rect -50 0 0 200
rect 200 0 250 200
<< nsubdiffcont >>
rect -30 216 230 233
rect -30 -33 230 -16
rect -33 12 -16 188
rect 216 12 233 188
<< metal1 >>
rect -50 200 250 250
rect -50 -50 250 0
rect -50 0 0 200
rect 200 0 250 200
<< labels >>
flabel metal1 -50 -50 250 0 0 FreeSans 1 0 0 0 b
port 1 nsew
<< end >>
