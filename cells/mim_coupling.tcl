generator mimarray
unit_side 17.17
units {1}
columns 1
dummies 0
stack 1
