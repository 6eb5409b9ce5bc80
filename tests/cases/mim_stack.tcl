generator mimarray
unit_side 2
units {2 2}
columns 2
stack 1
