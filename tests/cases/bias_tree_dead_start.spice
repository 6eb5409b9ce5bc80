* deliberate test case: a bias tree that can stay dead, not the design
* The pFET branch and the cascode bias feed each other, and no current from
* iref reaches them, so the loop holds a zero-current state beside its live
* one. The op bench must refuse it.

.subckt bias_tree vdd vss iref tail_converter tail_buffer vcm tail_gate vcas
Xreference iref vdd vcm vss vss mirror_reference
Xvcm_drop vdd vcm vss res_vcm
Xsource pfet_gate vcas tail_gate vdd vdd mirror_pfet
Xcascode_bias vcas pfet_gate vss vss mirror_cascode_bias
Xtail_converter tail_gate tail_converter vcas vss vss mirror_tail_converter
Xtail_buffer tail_gate tail_buffer vcas vss vss mirror_tail_buffer
.ends bias_tree
