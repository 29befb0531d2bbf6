Calibration loop without the chain

.include $ROOT/benches/pld_sar_rtl.spice

* Trim DAC schematic, which sits inside the drawn chain
.include $ROOT/cells/pld_dac.spice

* Offset to cancel, in LSB
* A whole number of LSB leaves half an LSB of margin for the replica's error. Fractions near the carry are run with --at.
.param offset_lsb=25

vdd vdd 0 {vdd}
vvss vss 0 0

* Reference current from the bias block
iidac vdd idac 10.6u

* Stage 1 loads and its pair current less the bleed
xloadp vdd outp vss rppd w=10u l=6.85u b=0 ; 185 ohm as in pld_lim_in
xloadn vdd outn vss rppd w=10u l=6.85u b=0 ; 185 ohm as in pld_lim_in
ipairp outp vss 0.93m
ipairn outn vss 0.93m

* Copy one DAC unit at the drain voltage of the array
xreplica replica idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; one DAC unit
vreplica replica 0 {vdd - 0.63}

* Sink the offset from outp in replica units, and note the nearest code
* A copy of the unit keeps the offset in LSB over corners, where the unit current moves by 3 percent.
foffset outp vss vreplica {-2 * offset_lsb}
vexpected expected 0 {max(0, min(127, floor(64.5 - offset_lsb)))}

* Clock and reset from the bench through kit cells
* The clock rises at 5 ns plus 50 ns steps, and reset releases at 112 ns, between two edges.
vclk clkb 0 pulse({vdd} 0 5n 100p 100p 24.9n 50n)
xclock clk clkb vdd vss sg13g2_inv_2
vrst rstb 0 pwl(0 {vdd} 112n {vdd} 112.1n 0)
xreset rst_n rstb vdd vss sg13g2_inv_1

xsar clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 half short clkc done vdd vss pld_sar_rtl
xdac outp outn t0 t1 t2 t3 t4 t5 t6 half idac vdd vss pld_dac
xcmp outp outn clkc cmp vdd vss pld_cmp

* Wire loads
xwirecmp cmp vss cparasitic c=20f ; route from the latch to the controller
xwireclkc clkc vss cparasitic c=20f ; route from the controller to the latch

.control
set num_threads=1
option method=gear reltol=1e-4
save rst_n done t0 t1 t2 t3 t4 t5 t6 outp outn vdd expected

* Keep steps at 0.05 ns, since the latch sees the residual without the chain gain
tran 0.05n 0.8u
let threshold = v(vdd)[0] / 2
set threshold = $&threshold
meas tran release_time when v(rst_n)=$threshold rise=1
meas tran done_time when v(done)=$threshold rise=1
let done_us = (done_time - release_time) * 1e6

* Read the held code
meas tran bit0 find v(t0) at=0.79u
meas tran bit1 find v(t1) at=0.79u
meas tran bit2 find v(t2) at=0.79u
meas tran bit3 find v(t3) at=0.79u
meas tran bit4 find v(t4) at=0.79u
meas tran bit5 find v(t5) at=0.79u
meas tran bit6 find v(t6) at=0.79u
let code = (bit0 gt $threshold) + 2 * (bit1 gt $threshold) + 4 * (bit2 gt $threshold) + 8 * (bit3 gt $threshold)
let code = code + 16 * (bit4 gt $threshold) + 32 * (bit5 gt $threshold) + 64 * (bit6 gt $threshold)
meas tran expected_code find v(expected) at=0.79u

* Refer the held residual to the chain input
let stage_output = v(outp) - v(outn)
meas tran residual_output find stage_output at=0.79u
let residual_uv = residual_output / 3.16 * 1e6
print done_us code expected_code residual_uv
.endc

.end
