* Whole-detector fixture

* supply ramp and bias reference
* A t_ramp of zero holds both at their full value from the operating point on.
vdd vdd 0 pwl(0 {t_ramp > 0 ? 0 : vdd} {max(t_ramp, 1n)} {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 {t_ramp > 0 ? 0 : 20u} {max(t_ramp, 1n)} 20u)

* 20 MHz clock and reset release with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rreset reset_source rst_n 50

* detector and calibration logic
xcore rfin vout ibias t0 t1 t2 t3 t4 t5 t6 half short clkc cmp vdd vss pld_core
xsar clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss pld_sar_rtl
cload vout 0 1p

.option method=gear reltol=1e-3
