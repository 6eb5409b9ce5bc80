* mirror_case, subcircuit of the assembly test cases with its ring port b last
.subckt mirror_case in out s b
.ends mirror_case
