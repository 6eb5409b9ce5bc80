# test case for the assembly procs, a report filed under another cell's name
generator mirror
cell sample_mirror
bbox {0.000 0.000 10.000 10.000}
ports {}
ring {}
rows {}
