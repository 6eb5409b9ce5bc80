* assembly_case, a block of two mirrors and a capacitor array with one instance on a continuation line and one with a parameter

.subckt assembly_case vdd vss bias out
Xfirst bias out vss vss mirror_case
Xsecond bias out
+ vss vss mirror_case
Xdecoupling bias vss mim_case side=2
.ends assembly_case

* the same instance name in another subcircuit is not the block's
.subckt other_case a b
Xfirst a b a b mirror_case
.ends other_case
