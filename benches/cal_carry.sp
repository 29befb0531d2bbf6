PukLogDetect calibration at the MSB carry

.include $ROOT/cells/pld_chain.spice
.include $ROOT/cells/pld_core.spice
.include $ROOT/benches/pld_sar_rtl.spice

.param t_ramp=100n
.param t_release=1.1u
.param carrier_dbm=-200

.include $ROOT/benches/detector_top.spice

* Sink 0.89 uA, half an LSB of trim current, from the stage 1 positive output.
* The untrimmed offset then sits at -0.5 LSB, where codes 63 and 64 are equally near
* and the search decides its MSB on the carry.
xcarry xcore.o1p vss vss rppd w=0.5u l=2089u b=0

.include $ROOT/benches/cal_run.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp)
+ v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n)
tran 0.5n $&t_stop
wrdata cal.dat v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp)
+ v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n)
.endc
.end
