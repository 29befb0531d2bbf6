PukLogDetect standing rectifier output

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block from a 20 uA reference, with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias
xdac_reference idac idac vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* zero differential input on the stage output common mode
rsource_p vcm inp 1k
rsource_n vcm inn 1k

* seven rectifiers with their own mismatch into the output filter
xrect0 inp inn vout vrect vdd vss pld_rect
xrect1 inp inn vout vrect vdd vss pld_rect
xrect2 inp inn vout vrect vdd vss pld_rect
xrect3 inp inn vout vrect vdd vss pld_rect
xrect4 inp inn vout vrect vdd vss pld_rect
xrect5 inp inn vout vrect vdd vss pld_rect
xrect6 inp inn vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf

* seven nominal rectifiers into a second filter
* These share the bias block and its draw with the seven above, so the difference of the two
* outputs is the rectifiers' own mismatch, read against a nominal value of the same sample.
xnominal0 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal1 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal2 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal3 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal4 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal5 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xnominal6 inp inn vout_nominal vrect vdd vss pld_rect mismatch=0
xlpf_nominal vout_nominal vss pld_lpf

.option reltol=1e-4
.control
set num_threads=1
save v(vout) v(vout_nominal)
op

* report the summed standing output and its deviation from nominal
let standing = v(vout) * 1000
let nominal = v(vout_nominal) * 1000
let deviation = standing - nominal
let deviation_abs = abs(deviation)
echo "rect_standing_mv = $&standing"
echo "rect_standing_nominal_mv = $&nominal"
echo "rect_standing_deviation_mv = $&deviation"
echo "rect_standing_offset_abs_mv = $&deviation_abs"
.endc
.end
