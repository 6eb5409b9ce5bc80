generator mimarray
unit_side 2
units {}
columns 4
