* A capacitor whose value is not a number
.subckt pld_chain inp inn vss
c1 inp vss 10f
c2 inn vss ten
.ends pld_chain
