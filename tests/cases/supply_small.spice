* supply_small, the least balun that the supply script can read, with one finger of each tail named the other way round
.subckt balun vdd vss iref in outp outn
XM1 on1 in x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XM2 op1 vcm x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XT1 x tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XT2 vss tail_gate x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XM4 outn op1 buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=0.84 as=0.84 pd=6.28 ps=6.28
XM5 outp on1 buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=0.84 as=0.84 pd=6.28 ps=6.28
XD1 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=0.84 as=0.84 pd=6.28 ps=6.28
XD2 buffer_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=0.84 as=0.84 pd=6.28 ps=6.28
XB1 buffer_tail tail_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XB2 vss tail_gate buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
R1 vdd on1 500
R2 vdd op1 500
R4 vdd outn 200
R5 vdd outp 200
.ends balun
