# test case for the assembly procs, a ring 5 nm narrower than a tie needs
generator mirror
cell narrow_ring
bbox {-1.000 -1.000 20.000 6.000}
ports {s {layer m2 box {0.000 0.000 19.000 1.000}} b {layer m1 box {-1.000 -1.000 20.000 -0.625}}}
ring {tap ptap net b width 0.375 inner {-0.625 -0.625 19.625 5.625} outer {-1.000 -1.000 20.000 6.000}}
rows {}
