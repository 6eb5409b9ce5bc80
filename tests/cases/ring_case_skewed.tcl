# report of the ring test cases with the right side of the band 0.1 um wider
generator guardring
cell ring_case
bbox {-0.500 -0.500 2.600 2.500}
ports {b {layer m1 box {-0.500 -0.500 2.600 0.000}}}
ring {tap ptap net b width 0.500 inner {0.000 0.000 2.000 2.000} outer {-0.500 -0.500 2.600 2.500}}
rows {}
