* balance_converter flattened and renumbered as Magic extracts it
* Devices are in another order, and X0, X1, X2, X4 and X6 have drain and
* source exchanged with their areas and perimeters.

.subckt balance_converter vdd vss iref in outp outn
X0 vss tail_gate x vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X1 x in on1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X2 vss vss on1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.35
X3 op1 vcm x vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X4 vss vss x vss sky130_fd_pr__nfet_01v8_lvt ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X5 on1 in x vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X6 x vcm op1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X7 x tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X8 on1 vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.35
X9 x vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
R0 vdd op1 600
R1 tail_gate vss 8k
R2 vcm in 100k
R3 vdd on1 600
R4 iref vss 1k
R5 vdd vcm 1k
R6 op1 outp 1k
R7 vcm vss 29k
R8 vdd tail_gate 10k
R9 on1 outn 1k
.ends balance_converter
