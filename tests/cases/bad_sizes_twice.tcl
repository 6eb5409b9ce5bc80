generator mimarray
units {4 2}
sizes tests/cases/sizing_sizes.tcl
