* ideal balun of two stages for the stages bench test: op1 = in / (1 + s t1), outp = op1 g / (1 + s t2), on1 and outn inverted

.subckt balun vdd vss iref in outp outn
Rbias in vss 1meg
Riref iref vss 1k
Eplus plus_in vss in vss 1
Rplus plus_in op1 1k
Cplus op1 vss 100f
Eminus minus_in vss in vss -1
Rminus minus_in on1 1k
Cminus on1 vss 100f
Eoutp outp_in vss op1 vss {gain}
Routp outp_in outp 1k
Eoutn outn_in vss on1 vss {gain}
Routn outn_in outn 1k
.ends balun
