* The chain without any capacitance on o6n
.subckt pld_chain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vss
c1 inp vss 10f
c2 inn vss 10f
c3 o1p vss 10f
c4 o1n vss 10f
c5 o2p vss 10f
c6 o2n vss 10f
c7 o3p vss 10f
c8 o3n vss 10f
c9 o4p vss 10f
c10 o4n vss 10f
c11 o5p vss 10f
c12 o5n vss 10f
c13 o6p vss 10f
.ends pld_chain
