generator mimarray
unit_side 9.5
units {6}
columns 3
dummies 0
