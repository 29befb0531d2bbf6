PukLogDetect calibration and residual offset

.include $ROOT/cells/pld_chain.spice
.include $ROOT/cells/pld_core.spice
.include $ROOT/benches/pld_sar_rtl.spice

* Release reset 1 us after the supply is good, with no carrier.
* The carrier and ramp cases change these.
.param t_ramp=100n
.param t_release=1.1u
.param carrier_dbm=-200

.include $ROOT/benches/detector_top.spice
.include $ROOT/benches/cal_run.spice
.end
