# report of the assembly test cases, a block that places itself
generator assembly
cell loop_case
bbox {0.000 0.000 10.000 10.000}
ring {}
rows {}
schematic tests/cases/assembly/nested_case.spice
instances {{instance Xself cell loop_case origin {0.0 0.0} orientation 0 bbox {0.000 0.000 10.000 10.000} ring {} rows {}}}
