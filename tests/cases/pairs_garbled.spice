* A capacitor line without its second net
.subckt pld_chain inp inn o1p o1n vss
c1 inp vss 10f
c2 inn 10f
.ends pld_chain
