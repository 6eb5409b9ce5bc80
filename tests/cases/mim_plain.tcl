generator mimarray
unit_side 2
units {3 6}
columns 3
dummies 0
