* An extraction with a line that no rule reads

.subckt top inp outn vdd vss vtail
Xx1_xr1 vdd outn vss rppd l=7.42u w=4u
L1 inp outn 1n
.ends
