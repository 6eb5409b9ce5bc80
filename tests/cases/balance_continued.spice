* balance_ratio with a continuation line before any element
+ ad=0.56 as=0.56 pd=4.28 ps=4.28
.subckt balance_ratio vdd vss iref in outp outn
XM1 on1 in x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
+ ad=0.56 as=0.56 pd=4.28 ps=4.28
XM2 op1 vcm x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
+ ad=0.56 as=0.56 pd=4.28 ps=4.28
.ends balance_ratio
