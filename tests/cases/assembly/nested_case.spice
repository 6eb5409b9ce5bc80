* nested_case, a block that places the block inner_case whole, turned over

.subckt inner_case in vss
Xfirst in mid vss vss mirror_case
.ends inner_case

.subckt outer_case bias vss
Xinner bias vss inner_case
.ends outer_case
