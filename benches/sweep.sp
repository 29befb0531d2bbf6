PukLogDetect power sweep at 900 MHz

.include $ROOT/cells/pld_chain.spice
.include $ROOT/cells/pld_core.spice

* Level grid and the part of it that one run covers
* The sweep runs from -65 to +5 dBm in 2.5 dB steps, 29 levels. Part p holds levels 4p to 4p+3,
* so parts 0 to 7 cover the grid and part 7 holds +5 dBm alone.
.param part=0
.param first_level={4*part}
.param level_count={min(4, 29-first_level)}
.param t_settle=300n
.param t_level=120n
.param max_step=0.05n
.param dbm_0={-65+2.5*min(first_level, 28)}
.param dbm_1={-65+2.5*min(first_level+1, 28)}
.param dbm_2={-65+2.5*min(first_level+2, 28)}
.param dbm_3={-65+2.5*min(first_level+3, 28)}
.csparam first_level={first_level}
.csparam level_count={level_count}
.csparam t_settle={t_settle}
.csparam t_level={t_level}
.csparam max_step={max_step}
.csparam t_stop={t_settle+level_count*t_level}

* supply and bias reference
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u

* Hold the trim at code 64 with tie levels, the short switch open and the latch clock stopped
xcore rfin vout ibias vss vss vss vss vss vss vdd vss vss vss cmp vdd vss pld_core
cload vout 0 1p

* 900 MHz from 50 ohm, first level from the start, then a 1 ns ramp into each next level
vlevel level_dbm 0 pwl(0 {dbm_0} {t_settle+t_level} {dbm_0}
+ {t_settle+t_level+1n} {dbm_1} {t_settle+2*t_level} {dbm_1}
+ {t_settle+2*t_level+1n} {dbm_2} {t_settle+3*t_level} {dbm_2}
+ {t_settle+3*t_level+1n} {dbm_3})
brf rf_source 0 v = 2 * sqrt(100 * pow(10, (v(level_dbm) - 30) / 10)) * sin(2 * pi * 900e6 * time)
rsource rf_source rfin 50

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(vout)
tran $&max_step $&t_stop 0 $&max_step

* Average the last 10 ns of each level of this part, nine RF cycles
* The labels spell the level in dBm with m for minus, p for plus and p again for the decimal point.
* The last level's value is dropped before each measure. After a failed measure the let fails too,
* and the old value would otherwise print under the next level's name.
let index = 0
let millivolts = 0
foreach label m65 m62p5 m60 m57p5 m55 m52p5 m50 m47p5 m45 m42p5 m40 m37p5 m35 m32p5 m30
+ m27p5 m25 m22p5 m20 m17p5 m15 m12p5 m10 m7p5 m5 m2p5 0 p2p5 p5
  let slot = index - first_level
  if slot ge 0 and slot lt level_count
    let level_end = t_settle + (slot + 1) * t_level
    let window_start = level_end - 10n
    unlet millivolts
    meas tran vout_{$label}_v avg v(vout) from=$&window_start to=$&level_end
    let millivolts = 1000 * vout_{$label}_v
    echo "vout_{$label}_mv = $&millivolts"
  end
  let index = index + 1
end

* Print the analysis time
* This ngspice build measures it by the wall clock, not the CPU time.
rusage time
.endc
.end
