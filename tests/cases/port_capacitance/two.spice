* two cells in one netlist
.subckt cell top bottom b
Cw0 top bottom 1e-15
.ends cell
.subckt other top bottom b
Cw0 top bottom 1e-15
.ends other
