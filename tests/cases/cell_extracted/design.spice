* design of the cell_extracted tests

.subckt top a b vss
Xinner a mid vss inner
Xfirst mid b vss alpha
.ends top

.subckt inner p n vss
Xsecond p n vss beta
Xthird n p vss alpha
.ends inner
