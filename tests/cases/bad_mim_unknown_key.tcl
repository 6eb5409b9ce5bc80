generator mimarray
unit_side 2
units {4 4}
unit_count 4
