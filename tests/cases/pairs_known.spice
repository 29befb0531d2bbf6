* Known wiring capacitance: equal sides, one coupling between the sides of o1, one side
* larger on o2 and the other on o3, values with and without a suffix
.subckt pld_chain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vdd vss
x1_xm1 o1n inp x1_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10
c1 inp vss 10f
c2 inn vss 10f
c3 o1p o1n 2f
c4 o1p vss 18f
c5 o1n vss 0.018p
c6 o2p vss 12f
c7 o2n vss 11f
c8 o3p vss 9f
c9 o3n vss 10f
c10 o4p vss 8e-15
c11 o4n vdd 8f
c12 o5p vss 7f
c13 o5n vss 7f
c14 o6p vss 6f
c15 o6n vss 6f
c16 o2p o2p 5f
.ends pld_chain
