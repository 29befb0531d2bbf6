Comparator offset and delay

.param center=0 span=20m square=0
.param ramp_time=2u

vdd vdd 0 {vdd}
vvss vss 0 0

* Stage 6 common mode and output resistance
vcm cm 0 {vdd - 0.25}
vrampp rp cm pwl(0 {(center - span) / 2} {ramp_time} {(center + span) / 2} {2 * ramp_time} {(center - span) / 2})
vrampn rn cm pwl(0 {(span - center) / 2} {ramp_time} {(-span - center) / 2} {2 * ramp_time} {(span - center) / 2})
vsquarep sp rp pulse({-square / 2} {square / 2} 5n 100p 100p 49.8n 100n)
vsquaren sn rn pulse({square / 2} {-square / 2} 5n 100p 100p 49.8n 100n)
rsourcep sp inp 1k
rsourcen sn inn 1k

* Latch clock from a 20 MHz bench clock
* clk rises at 5 ns and falls at 30 ns, so clkc samples at 30 ns plus 50 ns steps.
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
xclock clkc clk vdd vss sg13g2_inv_2

xcmp inp inn clkc q vdd vss pld_cmp

* Controller input as the load on q
xload qload q vdd vss sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save q clkc sp sn vdd
set period = 50n
set first_edge = 30n

* Ramp 40 mV up and down in 1 mV steps
tran 0.2n 4u
let source_diff = v(sp) - v(sn)
let threshold = v(vdd)[0] / 2
set threshold = $&threshold
meas tran coarse_up_time when v(q)=$threshold rise=1 td=60n
meas tran coarse_down_time when v(q)=$threshold fall=1 td=2u
let up_edge = $first_edge + floor((coarse_up_time - $first_edge) / $period) * $period
let down_edge = $first_edge + floor((coarse_down_time - $first_edge) / $period) * $period
meas tran coarse_up find source_diff at=$&up_edge
meas tran coarse_down find source_diff at=$&down_edge
let coarse_offset = (coarse_up + coarse_down) / 2
set coarse_center = $&coarse_offset

* Ramp 1.5 mV around the coarse trip in 0.1 mV steps
* Steps of 0.05 ns are needed here, since coarser ones let the latch resolve inputs below 0.3 mV the wrong way.
alterparam center = $coarse_center
alterparam span = 0.75m
alterparam ramp_time = 0.75u
reset
tran 0.05n 1.5u
let source_diff = v(sp) - v(sn)
meas tran fine_up_time when v(q)=$threshold rise=1 td=60n
meas tran fine_down_time when v(q)=$threshold fall=1 td=0.75u
let up_edge = $first_edge + floor((fine_up_time - $first_edge) / $period) * $period
let down_edge = $first_edge + floor((fine_down_time - $first_edge) / $period) * $period
meas tran fine_up find source_diff at=$&up_edge
meas tran fine_down find source_diff at=$&down_edge
let fine_step = 1.5m / 15
let trip_up = fine_up - fine_step / 2
let trip_down = fine_down + fine_step / 2
let cmp_offset_mv = (trip_up + trip_down) / 2 * 1e3
print cmp_offset_mv

* Toggle 10 mV either side of the trip for the delay
alterparam span = 0
alterparam square = 10m
reset
tran 0.05n 400n
meas tran delay_rise trig v(clkc) val=$threshold rise=1 td=200n targ v(q) val=$threshold rise=1 td=200n
meas tran delay_fall trig v(clkc) val=$threshold rise=1 td=260n targ v(q) val=$threshold fall=1 td=260n
let cmp_delay_ns = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2 * 1e9
print cmp_delay_ns
.endc

.end
