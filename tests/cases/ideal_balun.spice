* ideal balun for the ac bench test: outp = in / (1 + s tp), outn = -in / (1 + s tn)

.subckt balun vdd vss iref in outp outn
Rbias in vss 1meg
Riref iref vss 1k
Eplus plus_in vss in vss 1
Rplus plus_in plus 1k
Cplus plus vss {cplus}
Eminus minus_in vss in vss {sign}
Rminus minus_in minus 1k
Cminus minus vss {cminus}
Eop op1 vss plus vss 1
Eon on1 vss minus vss 1
Eoutp outp vss op1 vss 1
Eoutn outn vss on1 vss 1
.ends balun
