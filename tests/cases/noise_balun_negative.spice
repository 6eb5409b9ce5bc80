* stand-in balun for the noise bench test: negative resistors, whose noise density is negative

.subckt balun vdd vss iref in outp outn
Rbias in vss 1meg
Riref iref vss 1k
Rplus outp vss -1k
Rminus outn vss -1k
.ends balun
