# report of the two-row test cases, ABBA over BAAB
generator pair
cell row_two_case
bbox {-0.870 -1.240 6.200 10.420}
ports {b {layer m1 box {-0.870 -1.240 6.200 -0.740}}}
ring {tap ptap net b width 0.500 inner {-0.370 -0.740 5.700 9.920} outer {-0.870 -1.240 6.200 10.420}}
rows {{kind fet y {5.180 9.180} order ABBA fingers 6 dummies_left 1 dummies_right 1} {kind fet y {0.000 4.000} order BAAB fingers 6 dummies_left 1 dummies_right 1}}
