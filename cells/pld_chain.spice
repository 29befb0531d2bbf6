* Limiting chain with trim DAC

.subckt pld_chain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac t0 t1 t2 t3 t4 t5 t6 half vdd vss

* Taper the stages by about 0.84, so stage 6 keeps a 1 kohm load. The decision filter resistor
* then stays over ten times that load, and its shelf at RF costs less bandwidth.
x1 inp inn o1p o1n vtail vdd vss pld_lim_in
x2 o1p o1n o2p o2n vtail vdd vss pld_lim scale=1
x3 o2p o2n o3p o3n vtail vdd vss pld_lim scale=0.8333
x4 o3p o3n o4p o4n vtail vdd vss pld_lim scale=0.6667
x5 o4p o4n o5p o5n vtail vdd vss pld_lim scale=0.5833
x6 o5p o5n o6p o6n vtail vdd vss pld_lim scale=0.5

* trim on the stage 1 outputs
xdac o1p o1n t0 t1 t2 t3 t4 t5 t6 half idac vdd vss pld_dac

* estimated wire loads
xw0p inp vss cparasitic c=10f
xw0n inn vss cparasitic c=10f
xw1p o1p vss cparasitic c=12f
xw1n o1n vss cparasitic c=12f
xw2p o2p vss cparasitic c=8f
xw2n o2n vss cparasitic c=8f
xw3p o3p vss cparasitic c=6f
xw3n o3n vss cparasitic c=6f
xw4p o4p vss cparasitic c=5f
xw4n o4n vss cparasitic c=5f
xw5p o5p vss cparasitic c=4f
xw5n o5n vss cparasitic c=4f
xw6p o6p vss cparasitic c=4f
xw6n o6n vss cparasitic c=4f
.ends pld_chain
