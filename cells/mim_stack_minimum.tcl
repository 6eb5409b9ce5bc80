generator mimarray
unit_side 1.72
units {3 2 4}
columns 3
stack 1
