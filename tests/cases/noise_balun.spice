* stand-in balun for the noise bench test: a resistor from each output to vss

.subckt balun vdd vss iref in outp outn
Rbias in vss 1meg
Riref iref vss 1k
Rplus outp vss {rplus}
Rminus outn vss {rminus}
.ends balun
