# test case for the assembly procs, in the form of a generator's report
generator mirror
cell sample_mirror
bbox {-1.000 -1.000 20.000 6.000}
ports {in {layer m2 box {0.000 4.000 19.000 4.280}} out1 {layer m2 box {0.000 3.000 19.000 3.275}} s {layer m2 box {0.000 0.000 19.000 1.000}} vcas {layer m1 box {1.000 5.000 18.000 5.260}} bias {layer m1 box {1.000 5.400 18.000 5.655}} b {layer m1 box {-1.000 -1.000 20.000 -0.620}}}
ring {tap ptap net b width 0.380 inner {-0.620 -0.620 19.620 5.620} outer {-1.000 -1.000 20.000 6.000}}
rows {{kind fet y {0.000 4.000} order AA fingers 4 dummies_left 1 dummies_right 1}}
