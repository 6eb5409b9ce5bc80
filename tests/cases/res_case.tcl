# report of the resistor row test cases, one row of ABBA between dummy segments
generator resarray
cell res_case
bbox {-1.000 -1.000 13.000 11.000}
ports {p1 {layer m1 box {0.000 9.000 12.000 9.500}} n1 {layer m1 box {0.000 0.500 12.000 1.000}} b {layer m1 box {-1.000 -1.000 13.000 -0.500}}}
ring {tap ptap net b width 0.500 inner {-0.500 -0.500 12.500 10.500} outer {-1.000 -1.000 13.000 11.000}}
rows {{kind resistor y {0.000 10.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}
