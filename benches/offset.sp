PukLogDetect limiting chain untrimmed offset

.include $ROOT/cells/pld_chain.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* differential input around vcm
vsweep sweep 0 dc 0
edrive_p drive_p vcm sweep 0 0.5
edrive_n drive_n vcm sweep 0 -0.5
rsource_p drive_p inp 12.5
rsource_n drive_n inn 12.5

* chain with the trim at mid-code
xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac vss vss vss vss vss vss vdd vss vdd vss pld_chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(o6p) v(o6n)

* sweep the differential input by 15 mV each way
dc vsweep -15m 15m 20u
wrdata offset.dat v(o6p) v(o6n)
.endc
.end
