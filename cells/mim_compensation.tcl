generator mimarray
unit_side 1
units {6 3}
columns 3
