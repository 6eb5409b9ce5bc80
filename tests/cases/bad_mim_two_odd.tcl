generator mimarray
unit_side 2
units {3 3 3}
columns 3
