* keaprim balun without CF and CB, the reference of the balance benches

.subckt balun_uncomp vdd vss iref in outp outn

* bias
Xbias vdd vss iref x buffer_tail vcm tail_gate vcas bias_tree
Xinput_bias vcm in vss res_input_bias
Xdecoupling vcm vss vss mim_decoupling

* converter: M1 gate in, M2 gate vcm, R1 to on1, R2 to op1
Xconverter on1 op1 in vcm x vss pair_converter
Xconverter_load vdd on1 vdd op1 vss res_load_converter

* buffer, coupled through MIM with bottom plates on its gates, which vdd biases
Xcoupling_p op1 buffer_gate_p mim_coupling
Xcoupling_n on1 buffer_gate_n mim_coupling
Xgate_bias vdd buffer_gate_p vdd buffer_gate_n vss res_gate_bias
Xbuffer outn outp buffer_gate_p buffer_gate_n buffer_tail vss pair_buffer
Xbuffer_load vdd outn vdd outp vss res_load_buffer

.ends balun_uncomp
