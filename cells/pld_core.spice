* PukLogDetect core

.subckt pld_core rfin vout ibias t0 t1 t2 t3 t4 t5 t6 half short clkc cmp vdd vss

* input network and chain
xinput rfin inp inn vcm short vdd vss pld_input
xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac
+ t0 t1 t2 t3 t4 t5 t6 half vdd vss pld_chain

* rectifiers into the output filter
xrect0 inp inn vout vrect vdd vss pld_rect
xrect1 o1p o1n vout vrect vdd vss pld_rect
xrect2 o2p o2n vout vrect vdd vss pld_rect
xrect3 o3p o3n vout vrect vdd vss pld_rect
xrect4 o4p o4n vout vrect vdd vss pld_rect
xrect5 o5p o5n vout vrect vdd vss pld_rect
xrect6 o6p o6n vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf

* decision latch on the last stage
xcmp o6p o6n clkc cmp vdd vss pld_cmp

* bias, with both servo loops closed here
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* wire load estimates
xwire_vout vout vss cparasitic c=40f
xwire_vrect vrect vss cparasitic c=30f
xwire_vtail vtail vss cparasitic c=30f
.ends pld_core
