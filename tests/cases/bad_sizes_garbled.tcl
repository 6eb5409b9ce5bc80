generator mimarray
sizes tests/cases/sizing_sizes_garbled.tcl
