generator mimarray
unit_side 11.03
units {8 8}
columns 4
dummies 0
