# test case for the assembly procs, a cell without guard ring
generator mimarray
cell no_ring
bbox {0.000 0.000 10.000 10.000}
ports {top1 {layer m4 box {0.000 4.000 0.500 5.000}}}
ring {}
rows {}
