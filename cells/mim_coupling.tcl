generator mimarray
unit_side 24.35
units {1}
columns 1
dummies 0
