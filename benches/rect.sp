PukLogDetect rectifier transfer

.param amp_mv=0
.param limited_mv=0
.param period={1/900meg}
.param edge=120p
.param output_load=1a

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block from a 20 uA reference, with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias
xdac_reference idac idac vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 900 MHz differential drive through the stage load
* The drive sits on the bias block's vcm, which copies the stage output common mode. A trapezoid
* with 120 ps edges in series with the sine stands in for a limited stage output.
vsource_p source_p vcm dc 0 ac 0.5 sin(0 {amp_mv/2000} 900meg)
vsource_n source_n vcm dc 0 ac 0.5 180 sin(0 {-amp_mv/2000} 900meg)
vlimited_p limited_p source_p pulse({-limited_mv/2000} {limited_mv/2000} 0 {edge} {edge} {period/2-edge} {period})
vlimited_n limited_n source_n pulse({limited_mv/2000} {-limited_mv/2000} 0 {edge} {edge} {period/2-edge} {period})
rsource_p limited_p inp 1k
rsource_n limited_n inn 1k

* rectifier into the output filter
xrect inp inn vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf
itest vss vout dc 0 ac 1
cload vout vss {output_load}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(inp) v(inn) v(limited_p)

* measure input capacitance at zero input
ac lin 1 900meg 900meg
let admittance = (v(limited_p) - v(inp)) / 1000 / v(inp)
let cin = imag(admittance) / (2 * pi * 900e6) * 1e15
echo "rect_cin_ff = $&cin"

* measure the output filter corner
ac dec 50 100k 1g
let gain_db = vdb(vout) - vdb(vout)[0]
meas ac lpf_corner find frequency when gain_db = -3
let corner_mhz = lpf_corner / 1e6
echo "lpf_corner_mhz = $&corner_mhz"

* repeat with the 1 pF output load
alterparam output_load = 1p
reset
ac dec 50 100k 1g
let gain_db = vdb(vout) - vdb(vout)[0]
meas ac lpf_corner_loaded find frequency when gain_db = -3
let corner_mhz = lpf_corner_loaded / 1e6
echo "lpf_corner_loaded_mhz = $&corner_mhz"
alterparam output_load = 1a

* read the standing output, the input rectifier at -7 dBm and the full output
* The rectifier's whole transfer is tabulated at every corner by the model bench.
foreach amplitude 0 162 600
  alterparam amp_mv = $amplitude
  reset
  tran 50p 200n 0 50p
  meas tran vout_avg avg v(vout) from=160n to=200n
  let out_mv = vout_avg * 1000
  echo "rect_out_mv_$amplitude = $&out_mv"
  if $amplitude = 162
    set out_162 = "$&out_mv"
  end
  if $amplitude = 600
    set out_600 = "$&out_mv"
  end
end

* report the full output and the input rectifier share
echo "rect_full_mv = $out_600"
let fraction = $out_162 / $out_600
echo "rect0_frac_at_m7dbm = $&fraction"

* read a limited trapezoid at the smallest limited stage's amplitude
alterparam amp_mv = 0
alterparam limited_mv = 450
reset
tran 50p 200n 0 50p
meas tran vout_avg avg v(vout) from=160n to=200n
let out_limited = vout_avg * 1000

* report the output of the smallest limited stage
echo "rect_limited_mv = $&out_limited"
.endc
.end
