* ring_case, subcircuit of the ring test cases with its port on a continuation line
.subckt ring_case
+ b
.ends ring_case
