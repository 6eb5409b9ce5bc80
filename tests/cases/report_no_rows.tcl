# report of the ring test cases with the rows key left out
generator guardring
cell ring_case
ring {tap ptap net b width 0.500 inner {0.000 0.000 2.000 2.000} outer {-0.500 -0.500 2.500 2.500}}
