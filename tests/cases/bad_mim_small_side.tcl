generator mimarray
unit_side 0.99
units {4 4}
columns 4
