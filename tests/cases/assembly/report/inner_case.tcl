# report of the nested assembly test cases, a ringed mirror mirrored left to right inside a block
generator assembly
cell inner_case
bbox {0.000 0.000 10.000 10.000}
ring {}
rows {}
schematic tests/cases/assembly/nested_case.spice
instances {{instance Xfirst cell mirror_case origin {10.0 0.0} orientation h bbox {0.000 0.000 10.000 10.000} ring {tap ptap net b width 0.500 inner {0.500 0.500 9.500 9.500} outer {0.000 0.000 10.000 10.000}} rows {{kind fet y {1.000 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}}}
