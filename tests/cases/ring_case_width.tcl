# report of the ring test cases with a width that is not the band's
generator guardring
cell ring_case
bbox {-0.500 -0.500 2.500 2.500}
ports {b {layer m1 box {-0.500 -0.500 2.500 0.000}}}
ring {tap ptap net b width 0.400 inner {0.000 0.000 2.000 2.000} outer {-0.500 -0.500 2.500 2.500}}
rows {}
