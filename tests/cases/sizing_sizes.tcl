# sizes of the read_cell cases, in the form that scripts/size_balun.tcl writes
corner tt
temp 27
sizing_cell {unit_side 1 units {4 2} columns 3}
bad_sizes_twice {unit_side 1 units {4 2} columns 3}
bad_sizes_odd {unit_side 1 units {3 5} columns 4}
