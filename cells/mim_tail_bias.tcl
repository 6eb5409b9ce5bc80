generator mimarray
unit_side 22.2
units {2 2}
columns 2
dummies 0
