* cell of the port capacitance tests with a capacitor line cut short
.subckt cell top bottom b
Cw0 top bottom
.ends cell
