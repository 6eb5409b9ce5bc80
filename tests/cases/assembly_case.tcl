# report of the assembly test cases, a ringed mirror beside a capacitor array
generator assembly
cell assembly_case
bbox {0.000 0.000 20.000 10.000}
ring {}
rows {}
schematic tests/cases/assembly_case.spice
instances {{instance Xfirst cell mirror_case origin {0.0 0.0} orientation 0 bbox {0.000 0.000 10.000 10.000} ring {tap ptap net b width 0.500 inner {0.500 0.500 9.500 9.500} outer {0.000 0.000 10.000 10.000}} rows {{kind fet y {1.000 5.000} order ABBA fingers 6 dummies_left 1 dummies_right 1}}} {instance Xdecoupling cell mim_case origin {12.0 0.0} orientation 0 bbox {12.000 0.000 20.000 10.000} ring {} rows {}}}
