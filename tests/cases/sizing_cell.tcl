generator mimarray
sizes tests/cases/sizing_sizes.tcl
