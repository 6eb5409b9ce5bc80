generator mimarray
unit_side 2
units {4 4}
columns 4
stack yes
