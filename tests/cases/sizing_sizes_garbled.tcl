# sizes cut off inside the entry of a cell
corner tt
sizing_cell {unit_side 1 units {4 2}
