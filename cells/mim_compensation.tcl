generator mimarray
sizes design/balun/sizes.tcl
