* design of the cell_extracted tests whose instance names no model

.subckt top a b vss
Xfirst a
.ends top
