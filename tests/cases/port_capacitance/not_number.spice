* cell of the port capacitance tests with a value that is no number
.subckt cell top bottom b
Cw0 top bottom one_femto
.ends cell
