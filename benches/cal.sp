PukLogDetect calibration and residual offset

.include $ROOT/cells/pld_chain.spice
.include $ROOT/cells/pld_core.spice
.include $ROOT/benches/pld_sar_rtl.spice

.param t_ramp=100n
.param t_release=1.1u
.param t_tone=1.85u
.csparam t_stop=2.2u

* supply ramp and bias reference
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 {t_ramp} 20u)

* 20 MHz clock and reset release with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rreset reset_source rst_n 50

* residual test tone, 4 MHz from 50 ohm once DONE has settled
vtone tone_amp 0 pwl(0 0 {t_tone} 0 {t_tone+1n} 3m)
btone tone_source 0 v = v(tone_amp) * sin(2 * pi * 4e6 * (time - t_tone))
rsource tone_source rfin 50

* detector and calibration logic
xcore rfin vout ibias t0 t1 t2 t3 t4 t5 t6 half short clkc cmp vdd vss pld_core
xsar clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss pld_sar_rtl
cload vout 0 1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp)
+ v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n) v(vout)
tran 0.5n $&t_stop
wrdata cal.dat v(vdd) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tone_amp)
+ v(xcore.inp) v(xcore.inn) v(xcore.o6p) v(xcore.o6n)
.endc
.end
