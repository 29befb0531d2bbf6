PukLogDetect limiting chain AC response

.include $ROOT/cells/pld_chain.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0
vchain vdd vdd_chain 0

* bias block with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* 50 ohm source into the input network
vsource source 0 dc 0 ac 1
rsource source rfin 50
xinput rfin inp inn vcm vss vdd vss pld_input

* chain with the trim at mid-code
xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac vss vss vss vss vss vss vdd vss vdd_chain vss pld_chain

* rectifiers on the chain input and every stage output
xrect0 inp inn vout vrect vdd vss pld_rect
xrect1 o1p o1n vout vrect vdd vss pld_rect
xrect2 o2p o2n vout vrect vdd vss pld_rect
xrect3 o3p o3n vout vrect vdd vss pld_rect
xrect4 o4p o4n vout vrect vdd vss pld_rect
xrect5 o5p o5n vout vrect vdd vss pld_rect
xrect6 o6p o6n vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf

* decision latch held in reset on the last stage
xcmp o6p o6n vss cmp vdd vss pld_cmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(inp) v(inn) v(o6p) v(o6n) i(vchain)

* report the chain current
op
let chain_ma = i(vchain) * 1000
echo "chain supply current $&chain_ma mA"

* write the response from the chain input
ac dec 40 1meg 20g
let chain_db = db((v(o6p) - v(o6n)) / (v(inp) - v(inn)))
wrdata chain_ac.dat chain_db
.endc
.end
