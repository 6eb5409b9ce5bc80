* balance_converter_rc with MIM devices of 5 by 5 um: Cm0 from the piece x__1
* to vss, counted in Cx; Cm1 from x to x__2, both on x, and Cm2 from vcm__1
* to vss, neither counted.

.subckt balance_converter vdd vss iref in outp outn
X0 vss tail_gate x__1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X1 x in__1 on1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X2 vss vss on1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.35
X3 op1 vcm x vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X4 vss vss x__1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X5 on1 in x vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X6 x__2 vcm__1 op1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.35
X7 x__1 tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X8 on1 vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.35
X9 x__1 vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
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
R10 x x__1 0.5
R11 x x__2 0.3
R12 vcm vcm__1 2
R13 in in__1 1
Cw0 x vss 2f
Cw1 x__1 on1 1f
Cw2 x x__1 0.5f
Cw3 vcm__1 vss 3f
Cw4 x__2 op1 0.25f
Cw5 in__1 vcm__1 0.75f
XCm0 x__1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCm1 x x__2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCm2 vcm__1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends balance_converter
