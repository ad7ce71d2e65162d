.subckt inductor a b l=100p
* the kit has no inductor model, so a lumped one stands in: series loss for q of 15 at 110 ghz
l1 a m {l}
r1 m b {6.2832*110e9*l/15}
.ends inductor
