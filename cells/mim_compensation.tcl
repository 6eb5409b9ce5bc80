generator mimarray
unit_side 2.35
units {4 4}
columns 4
