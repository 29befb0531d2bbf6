* Calibration stimulus with residual test tone

* The carrier runs from 100 ns before reset release until 100 ns before the
* test tone, so it covers the whole search and is gone when the residual is read.
.param t_tone={t_release+0.75u}
.param carrier_on={t_release-100n}
.param carrier_off={t_tone-100n}
.param carrier_amp={2*sqrt(100*pow(10,(carrier_dbm-30)/10))}
.csparam tone_start={t_tone}
.csparam t_stop={t_tone+350n}

* 4 MHz residual tone and optional 900 MHz carrier from 50 ohm
vtone tone_amp 0 pwl(0 0 {t_tone} 0 {t_tone+1n} 3m)
btone rf_source 0 v = v(tone_amp) * sin(2 * pi * 4e6 * (time - t_tone))
+ + (time > carrier_on && time < carrier_off ? carrier_amp * sin(2 * pi * 900e6 * time) : 0)
rsource rf_source rfin 50
