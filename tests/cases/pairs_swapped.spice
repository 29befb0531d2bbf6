* The sides of o2 and o3 of pairs_known.spice swapped, and o2 made the larger imbalance
.subckt pld_chain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vdd vss
c1 inp vss 10f
c2 inn vss 10f
c3 o1p o1n 2f
c4 o1p vss 18f
c5 o1n vss 18f
c6 o2p vss 10f
c7 o2n vss 12f
c8 o3p vss 10f
c9 o3n vss 9f
c10 o4p vss 8f
c11 o4n vss 8f
c12 o5p vss 7f
c13 o5n vss 7f
c14 o6p vss 6f
c15 o6n vss 6f
.ends pld_chain
