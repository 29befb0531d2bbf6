PukLogDetect limiting chain input noise during calibration

.include $ROOT/cells/pld_chain.spice
.option sparse

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* input network with the short switch closed, as during calibration
rsource rfin vss 50
xinput rfin inp inn vcm vdd vdd vss pld_input

* The test source sits in series with the chain input, so the input-referred
* density is the differential noise at the chain input, network included.
vtest inp_chain inp dc 0 ac 1

* chain with the trim at mid-code and its rectifier loads
xchain inp_chain inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac vss vss vss vss vss vss vdd vss vdd vss pld_chain
xrect0 inp_chain inn vout vrect vdd vss pld_rect
xrect1 o1p o1n vout vrect vdd vss pld_rect
xrect2 o2p o2n vout vrect vdd vss pld_rect
xrect3 o3p o3n vout vrect vdd vss pld_rect
xrect4 o4p o4n vout vrect vdd vss pld_rect
xrect5 o5p o5n vout vrect vdd vss pld_rect
xrect6 o6p o6n vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf
xcmp o6p o6n vss cmp vdd vss pld_cmp

.control
set num_threads=1

* gain from the chain input to the latch input, below the decision filter corner
ac lin 1 1meg 1meg
let gain_low = abs(v(xcmp.fp) - v(xcmp.fn))

* Average the input-referred density from 1 MHz, the inverse of the calibration time, to 60 MHz.
* Slower noise stays frozen in the trim and shows up later as offset drift.
noise v(xcmp.fp, xcmp.fn) vtest dec 40 1meg 60meg
setplot noise2
let input_nv_rthz = inoise_total / sqrt(59e6) * 1e9
echo "input_nv_rthz = $&input_nv_rthz"

* Refer the noise at the latch input, behind the decision filter, to the chain input.
noise v(xcmp.fp, xcmp.fn) vtest dec 40 1meg 5g
setplot noise4
let cal_noise_uv = onoise_total / ac1.gain_low * 1e6
echo "cal_noise_uv = $&cal_noise_uv"
echo "Both noise figures are .noise estimates, because ngspice devices make no noise in transient."
.endc
.end
