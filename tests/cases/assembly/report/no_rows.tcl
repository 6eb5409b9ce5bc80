# test case for the assembly procs, a report that lacks its rows
generator mirror
cell no_rows
bbox {0.000 0.000 10.000 10.000}
ports {}
ring {}
