generator mimarray
unit_side 1.0025
units {4 4}
columns 4
