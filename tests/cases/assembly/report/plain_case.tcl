# report of the assembly test cases, a cell with nothing that the checks could hold it to
generator plain
cell plain_case
bbox {0.000 0.000 2.000 2.000}
ring {}
rows {}
