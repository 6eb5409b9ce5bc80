# report of the stacked MIM test cases, units A and B in two rows and no dummies
generator mimarray
cell mim_stack_case
bbox {-0.500 -0.500 8.500 8.500}
ports {top1 {layer m4 box {-0.500 2.500 0.000 3.500}} bottom1 {layer m1 box {7.000 -0.500 7.500 7.000}} top2 {layer m4 box {8.000 2.500 8.500 3.500}} bottom2 {layer m1 box {7.600 -0.500 8.100 7.000}}}
ring {}
rows {}
mim {dummies 0 models {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2} grid {BA AB} origin {0.000 0.000} pitch {4.000 4.000} side 2.000}
