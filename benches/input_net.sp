PukLogDetect input network

* Stage 1 and 2 schematics, which sit inside the drawn chain
.include $ROOT/cells/pld_lim_in.spice
.include $ROOT/cells/pld_lim.spice

.param ac_port=1
.param ac_bias=0
.param t_release=20n
.param short_high=0
.param rf_dbm=-200

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* 50 ohm port at 900 MHz
vport port 0 dc 0 ac {ac_port} sin(0 {2*sqrt(100*pow(10,(rf_dbm-30)/10))} 900meg)
rport port rfin 50

* bias block from a 20 uA reference, with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm_bias vrect vrect idac vdd vss pld_bias
xdac_reference idac idac vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* common-mode test source in series with the bias output
vbias_test vcm_bias vcm dc 0 ac {ac_bias}

* short released with a 100 ps edge
vshort short_source 0 pwl(0 {short_high*vdd} {t_release} {short_high*vdd} {t_release+100p} 0)
rshort short_source short 100

* input network
xinput rfin inp inn vcm short vdd vss pld_input

* stage 1 loaded by stage 2, and the input rectifier
xstage1 inp inn o1p o1n vtail vdd vss pld_lim_in
xstage2 o1p o1n o2p o2n vtail vdd vss pld_lim nf=12
xrect0 inp inn vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(port) v(rfin) v(inp) v(inn) v(vcm)

* measure the carrier at the chain input while calibrating
alterparam short_high = 1
alterparam t_release = 1
reset
ac lin 1 900meg 900meg
let closed = mag(v(inp) - v(inn))
set closed_gain = "$&closed"
let closed_rfin = mag(v(rfin))
set closed_rfin_gain = "$&closed_rfin"

* measure match and gain with the switch open
alterparam short_high = 0
reset
ac lin 1 900meg 900meg
let port_current = (v(port) - v(rfin)) / 50
let zin = v(rfin) / port_current
let s11 = db((zin - 50) / (zin + 50))
echo "s11_db = $&s11"
* A matched 50 ohm load would see half the open-circuit voltage, so the gain is taken against that.
let gain = db(2 * (v(inp) - v(inn)) / v(port))
echo "input_gain_db = $&gain"
* Both figures compare the calibration state with detection at the same port level.
let carrier_left = db($closed_gain / mag(v(inp) - v(inn)))
echo "cal_carrier_left_db = $&carrier_left"
let shunt_loss = db($closed_rfin_gain / mag(v(rfin)))
echo "shunt_attenuation_db = $&shunt_loss"

* find the coupling corner at inp
ac dec 100 10k 1g
let response = db(v(inp) - v(inn)) - db(v(inp)[400] - v(inn)[400])
meas ac inp_corner find frequency when response = -3 rise=1
let corner_mhz = inp_corner / 1e6
echo "inp_corner_mhz = $&corner_mhz"

* find the inn time constant from vcm
alterparam ac_port = 0
alterparam ac_bias = 1
reset
ac dec 100 100k 1g
let bias_response = db(v(inn) / v(vcm))
meas ac inn_corner find frequency when bias_response = -3 fall=1
let tau_ns = 1e9 / (2 * pi * inn_corner)
echo "inn_tau_ns = $&tau_ns"
set tau_value = "$&tau_ns"

* follow rfin at the top of the range and above it, with the shunt off
* The shunt's drain swings below ground on the negative half wave, where the shunt conducts.
alterparam ac_port = 1
alterparam ac_bias = 0
alterparam rf_dbm = -7
reset
tran 5p 20n 0 5p
meas tran rfin_high_m7 max v(rfin) from=10n to=20n
meas tran rfin_low_m7 min v(rfin) from=10n to=20n
let symmetry_m7 = db(-rfin_low_m7 / rfin_high_m7)
echo "rfin_symmetry_m7dbm_db = $&symmetry_m7"
alterparam rf_dbm = 5
reset
tran 5p 20n 0 5p
meas tran rfin_high_p5 max v(rfin) from=10n to=20n
meas tran rfin_low_p5 min v(rfin) from=10n to=20n
let symmetry_p5 = db(-rfin_low_p5 / rfin_high_p5)
echo "rfin_symmetry_p5dbm_db = $&symmetry_p5"
let low_p5_mv = 1e3 * rfin_low_p5
echo "rfin_low_p5dbm_mv = $&low_p5_mv"

* release the short and follow the injected step
alterparam rf_dbm = -200
alterparam short_high = 1
alterparam t_release = 20n
reset
tran 10p 200n 0 20p
let difference = v(inp) - v(inn)
meas tran step_peak max difference from=20n to=30n
meas tran step_trough min difference from=20n to=30n
let step_uv = 1e6 * max(abs(step_peak), abs(step_trough))
echo "release_step_uv = $&step_uv"
let settle_time = 20e-9 + 3e-9 * $tau_value
meas tran step_left find difference at=$&settle_time
let left_uv = 1e6 * step_left
echo "release_left_uv = $&left_uv"
.endc
.end
