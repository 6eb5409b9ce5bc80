generator mimarray
sizes tests/cases/no_such_sizes.tcl
