generator mimarray
unit_side 1
units {3 2 4}
columns 3
