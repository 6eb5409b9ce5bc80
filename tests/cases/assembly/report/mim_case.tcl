# report of the MIM pattern test cases, units A and B inside a ring of dummies
generator mimarray
cell mim_case
bbox {-0.500 -0.500 16.500 12.500}
ports {top1 {layer m4 box {4.000 4.000 6.000 6.000}} bottom1 {layer m3 box {4.000 3.000 6.000 3.500}} top2 {layer m4 box {8.000 4.000 10.000 6.000}} bottom2 {layer m3 box {8.000 3.000 10.000 3.500}} dummy {layer m3 box {-0.500 -0.500 16.500 0.000}}}
ring {}
rows {}
mim {net dummy grid {DDDD DABD DDDD} origin {0.000 0.000} pitch {4.000 4.000} side 2.000}
