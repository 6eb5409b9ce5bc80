* balance_converter with a MIM of 5 by 5 um from x to vss, 53 fF at tt, and
* one of the same size from on1 to vss, which is not on x.

.subckt balance_pair da db ga gb s b
XD1 da b b b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=1.14 pd=4.28 ps=8.57
XA1 da ga s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XB1 db gb s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XB2 db gb s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XA2 da ga s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=0.56 pd=4.28 ps=4.28
XD2 da b b b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=0.56 as=1.14 pd=4.28 ps=8.57
.ends balance_pair

.subckt balance_tail out in s b
XD1 out b b b sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=2.28 pd=8.28 ps=16.57
XT1 out in s b sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XT2 out in s b sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=1.12 pd=8.28 ps=8.28
XD2 out b b b sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=1.12 as=2.28 pd=8.28 ps=16.57
.ends balance_tail

.subckt balance_converter vdd vss iref in outp outn
Xpair on1 op1 in vcm x vss balance_pair
Xtail x tail_gate vss vss balance_tail
Rload_n vdd on1 600
Rload_p vdd op1 600
Rvcm_top vdd vcm 1k
Rvcm_bottom vcm vss 29k
Rinput vcm in 100k
Rgate_top vdd tail_gate 10k
Rgate_bottom tail_gate vss 8k
Riref iref vss 1k
Rout_n on1 outn 1k
Rout_p op1 outp 1k
Xmim_x x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xmim_on1 on1 vss sky130_fd_pr__cap_mim_m3_2 w=5 l=5
.ends balance_converter
