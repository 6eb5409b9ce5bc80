generator mimarray
unit_side 9.5
units {10 10}
columns 5
