generator mimarray
unit_side 4.85
units {40}
columns 8
