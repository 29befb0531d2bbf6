PukLogDetect bias servo loop gains

.include $ROOT/cells/pld_chain.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with both loops broken by a probe
ibias vdd ibias 20u
xbias ibias vtail vtail_fb vcm vrect vrect_fb idac vdd vss pld_bias
vprobe_gain vtail_fb vtail dc 0 ac 0
iprobe_gain vss vtail_fb dc 0 ac 0
vprobe_rect vrect_fb vrect dc 0 ac 0
iprobe_rect vss vrect_fb dc 0 ac 0

* chain, input network and rectifiers as loads on vtail, vcm and vrect
rsource rfin vss 50
xinput rfin inp inn vcm vss vdd vss pld_input
xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac vss vss vss vss vss vss vdd vss vdd vss pld_chain
xrect0 inp inn vout vrect vdd vss pld_rect
xrect1 o1p o1n vout vrect vdd vss pld_rect
xrect2 o2p o2n vout vrect vdd vss pld_rect
xrect3 o3p o3n vout vrect vdd vss pld_rect
xrect4 o4p o4n vout vrect vdd vss pld_rect
xrect5 o5p o5n vout vrect vdd vss pld_rect
xrect6 o6p o6n vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf

.control
set num_threads=1
save v(vtail) v(vtail_fb) v(vrect) v(vrect_fb) i(vprobe_gain) i(vprobe_rect)

* Take each loop gain from a voltage and a current injection at its break.
* T = (Tv Ti - 1) / (Tv + Ti + 2) holds for loads on both sides of the probe.
alter vprobe_gain acmag=1
ac dec 40 1k 10g
let gain_tv = -v(vtail) / v(vtail_fb)
alter vprobe_gain acmag=0
alter iprobe_gain acmag=1
ac dec 40 1k 10g
let gain_ti = i(vprobe_gain) / (1 - i(vprobe_gain))
alter iprobe_gain acmag=0
alter vprobe_rect acmag=1
ac dec 40 1k 10g
let rect_tv = -v(vrect) / v(vrect_fb)
alter vprobe_rect acmag=0
alter iprobe_rect acmag=1
ac dec 40 1k 10g
let rect_ti = i(vprobe_rect) / (1 - i(vprobe_rect))

* phase margins at the unity crossings
let gain_t = (ac1.gain_tv * ac2.gain_ti - 1) / (ac1.gain_tv + ac2.gain_ti + 2)
let rect_t = (ac3.rect_tv * rect_ti - 1) / (ac3.rect_tv + rect_ti + 2)
let gain_db = db(gain_t)
let rect_db = db(rect_t)
let gain_pm = 180 + cph(gain_t) * 180 / pi
let rect_pm = 180 + cph(rect_t) * 180 / pi
meas ac gain_loop_pm_deg find gain_pm when gain_db=0
meas ac rect_loop_pm_deg find rect_pm when rect_db=0
.endc
.end
