* Limiting chain with trim DAC

.subckt pld_chain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac t0 t1 t2 t3 t4 t5 t6 half vdd vss

* Taper the stages by about 0.84, so stage 6 keeps a 1 kohm load. The decision filter resistor
* then stays over ten times that load, and its shelf at RF costs less bandwidth.
x1 inp inn o1p o1n vtail vdd vss pld_lim_in
x2 o1p o1n o2p o2n vtail vdd vss pld_lim nf=12
x3 o2p o2n o3p o3n vtail vdd vss pld_lim nf=10
x4 o3p o3n o4p o4n vtail vdd vss pld_lim nf=8
x5 o4p o4n o5p o5n vtail vdd vss pld_lim nf=7
x6 o5p o5n o6p o6n vtail vdd vss pld_lim nf=6 rscale=1.2 nbleed=15

* trim on the stage 1 outputs
xdac o1p o1n t0 t1 t2 t3 t4 t5 t6 half idac vdd vss pld_dac

.ends pld_chain
