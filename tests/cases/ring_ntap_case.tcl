# report of the ntap ring test case, drawn on a 10 nm grid
generator guardring
cell ring_ntap_case
bbox {-0.680 -0.680 2.680 2.680}
ports {b {layer m1 box {-0.500 -0.500 2.500 0.000}}}
ring {tap ntap net b width 0.500 inner {0.000 0.000 2.000 2.000} outer {-0.500 -0.500 2.500 2.500}}
rows {}
