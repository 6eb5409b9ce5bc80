* ring_case, subcircuit of the ring test cases
.subckt ring_case b
.ends ring_case
