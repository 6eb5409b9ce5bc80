generator mimarray
unit_side 1.71
units {4 4}
columns 4
stack 1
