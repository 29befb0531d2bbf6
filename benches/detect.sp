PukLogDetect detection at three levels

.include $ROOT/cells/pld_chain.spice
.include $ROOT/cells/pld_core.spice
.include $ROOT/benches/pld_sar_rtl.spice

* Start from the operating point at full supply and release reset at 50 ns, as the seeded
* calibration runs do, then hold each RF level for six output time constants of 24 ns once
* DONE has settled. The supply ramp and the 1 us release stay in the nominal calibration runs,
* and the ramp took a fifth of this run's CPU time at the 0.05 ns step that 900 MHz needs.
.param t_ramp=0
.param t_release=50n
.param t_rf={t_release+0.75u}
.param t_hold=150n
.csparam t_stop={t_rf+3*t_hold}

.include $ROOT/benches/detector_top.spice

* 900 MHz from 50 ohm at -40, -27.5 and -15 dBm available power
vlevel level_dbm 0 pwl(0 -200 {t_rf} -200 {t_rf+1n} -40 {t_rf+t_hold} -40
+ {t_rf+t_hold+1n} -27.5 {t_rf+2*t_hold} -27.5 {t_rf+2*t_hold+1n} -15)
brf rf_source 0 v = 2 * sqrt(100 * pow(10, (v(level_dbm) - 30) / 10)) * sin(2 * pi * 900e6 * time)
rsource rf_source rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) i(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(level_dbm) v(vout)
tran 0.05n $&t_stop
wrdata detect.dat v(vdd) i(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(level_dbm) v(vout)
.endc
.end
