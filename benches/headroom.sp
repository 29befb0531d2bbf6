PukLogDetect tail headroom

.include $ROOT/cells/pld_chain.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* input network from 50 ohm, short switch open
rsource rfin vss 50
xinput rfin inp inn vcm vss vdd vss pld_input

* chain with the trim at mid-code and its real loads
xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac vss vss vss vss vss vss vdd vss vdd vss pld_chain
xrect0 inp inn vout vrect vdd vss pld_rect
xrect1 o1p o1n vout vrect vdd vss pld_rect
xrect2 o2p o2n vout vrect vdd vss pld_rect
xrect3 o3p o3n vout vrect vdd vss pld_rect
xrect4 o4p o4n vout vrect vdd vss pld_rect
xrect5 o5p o5n vout vrect vdd vss pld_rect
xrect6 o6p o6n vout vrect vdd vss pld_rect
xlpf vout vss pld_lpf
xcmp o6p o6n vss cmp vdd vss pld_cmp

* Copy one tail finger at vtail to read its saturation voltage
* Every tail is built from 5u/0.2u fingers with its source on vss, so one copy gives the V_DSAT of all
* six. PSP's vdss does not move with the drain voltage, which is held here at a typical tail level.
xtail_copy copy_drain vtail vss vss sg13_lv_nmos w=5u l=0.2u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
vcopy_drain copy_drain vss 0.2

.control
set num_threads=1
op

* margin of each stage's tail over its saturation voltage
let vdsat = @n.xtail_copy.nsg13_lv_nmos[vdss]
let tail1_margin_mv = (v(xchain.x1.tail) - vdsat) * 1000
let tail2_margin_mv = (v(xchain.x2.tail) - vdsat) * 1000
let tail3_margin_mv = (v(xchain.x3.tail) - vdsat) * 1000
let tail4_margin_mv = (v(xchain.x4.tail) - vdsat) * 1000
let tail5_margin_mv = (v(xchain.x5.tail) - vdsat) * 1000
let tail6_margin_mv = (v(xchain.x6.tail) - vdsat) * 1000
let tail_vdsat_mv = vdsat * 1000
print tail_vdsat_mv tail1_margin_mv tail2_margin_mv tail3_margin_mv tail4_margin_mv tail5_margin_mv tail6_margin_mv

* the worst stage
let margins = vector(6)
let margins[0] = tail1_margin_mv
let margins[1] = tail2_margin_mv
let margins[2] = tail3_margin_mv
let margins[3] = tail4_margin_mv
let margins[4] = tail5_margin_mv
let margins[5] = tail6_margin_mv
let tail_margin_mv = vecmin(margins)
print tail_margin_mv
.endc
.end
