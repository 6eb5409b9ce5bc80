* keaprim bias tree, every branch mirrored from the 10 uA pin

* tail_gate and vcas are ports so that benches can probe them in the balun
.subckt bias_tree vdd vss iref tail_converter tail_buffer vcm tail_gate vcas

* reference: 40 uA for the pFET diode, 20 uA through the vcm resistor
Xreference iref pfet_gate vcm vss vss mirror_reference
Xvcm_drop vdd vcm vss res_vcm

* pFET branch: 100 uA for the tail reference, 20 uA for the cascode bias
Xsource pfet_gate tail_gate vcas vdd vdd mirror_pfet

* cascode bias: both branches of the cell form one diode
Xcascode_bias vcas vcas vss vss mirror_cascode_bias

* tails: 2.2 mA for the converter, 1.4 mA for the buffer, both mirrored from
* the buffer tail's diode; the converter tail is a cell of its own so that x
* keeps away from the diode and the buffer tail's bus
Xtail_converter tail_gate tail_converter vcas vss vss mirror_tail_converter
Xtail_buffer tail_gate tail_buffer vcas vss vss mirror_tail_buffer

* x still reaches tail_gate and vcas through the converter tail's gate
* overlaps, so both lines are decoupled to vss at the tails
Xtail_decoupling tail_gate vss vcas vss mim_tail_bias

.ends bias_tree
