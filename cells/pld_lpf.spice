* PukLogDetect output low-pass

.subckt pld_lpf vout vss

* filter resistor
xr_filter vout vss vss rsil w=2u l=276.7u b=0 ; 0.97 kohm turns a limited stage's rectifier current into 80 mV, rsil to track the rectifier servo

* filter capacitor
* Take half of the 1 pF output load into the corner, so that 0 to 1 pF keeps it within 6.5 to 17 MHz
* at every corner.
xc_filter_1 vout vss cap_cmim w=51.5u l=51.5u ; four 4 pF plates, 15.9 pF for 10.3 MHz unloaded
xc_filter_2 vout vss cap_cmim w=51.5u l=51.5u
xc_filter_3 vout vss cap_cmim w=51.5u l=51.5u
xc_filter_4 vout vss cap_cmim w=51.5u l=51.5u
.ends pld_lpf
