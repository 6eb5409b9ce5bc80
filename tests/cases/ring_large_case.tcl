# report of ring_ptap_large, a ptap ring 0.7 um wide around 14 by 8 um
generator guardring
cell ring_large_case
bbox {-0.700 -0.700 14.700 8.700}
ports {b {layer m1 box {-0.700 -0.700 14.700 0.000}}}
ring {tap ptap net b width 0.700 inner {0.000 0.000 14.000 8.000} outer {-0.700 -0.700 14.700 8.700}}
rows {}
