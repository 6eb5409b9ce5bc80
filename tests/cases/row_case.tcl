# report of the row test cases, one row of ABBA between single dummies
generator pair
cell row_case
bbox {-0.870 -1.240 6.200 5.240}
ports {da {layer m2 box {-0.070 2.970 5.400 3.970}} db {layer m2 box {-0.070 0.030 5.400 1.030}} ga {layer m1 box {0.645 4.140 4.685 4.440}} gb {layer m1 box {0.645 -0.440 4.685 -0.140}} s {layer m2 box {-0.070 1.500 5.400 2.500}} b {layer m1 box {-0.870 -1.240 6.200 -0.740}}}
ring {tap ptap net b width 0.500 inner {-0.370 -0.740 5.700 4.740} outer {-0.870 -1.240 6.200 5.240}}
rows {{kind fet y {0.000 4.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}
