generator mimarray
unit_side 2
units {4 0}
columns 4
