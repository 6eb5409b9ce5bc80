generator mimarray
unit_side 1
units {3 2}
columns 5
