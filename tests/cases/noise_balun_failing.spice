* stand-in balun for the noise bench test: two sources that disagree on outp, so no operating point exists

.subckt balun vdd vss iref in outp outn
Rbias in vss 1meg
Riref iref vss 1k
Vlow outp vss 0
Vhigh outp vss 1
Rminus outn vss 1k
.ends balun
