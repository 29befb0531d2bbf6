* Input limiting stage

.subckt pld_lim_in inp inn outp outn vtail vdd vss

* input pair, inp side
xm1 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; 5 uA/um for gm/Id 15 and a low V_GS, 20 units give 38 um2 a side for about 1 mV of pair offset
xm2 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm3 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm4 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm5 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm6 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm7 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm8 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm9 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm10 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm11 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm12 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm13 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm14 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm15 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm16 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm17 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm18 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm19 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm20 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit

* input pair, inn side
xm21 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm22 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm23 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm24 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm25 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm26 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm27 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm28 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm29 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm30 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm31 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm32 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm33 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm34 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm35 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm36 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm37 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm38 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm39 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit
xm40 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=10 ad=0.2755p as=0.319p pd=1.83u ps=2.09u ; matched unit

* tail
xm41 tail vtail vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=300 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; 2.8 mA at tt, which holds gm low enough for the trim DAC to span 8 mV

* Bleed about a third of each side's current past the loads, so the output common mode
* follows the later stages from tt to ss_hot. Four bleeder units a side keep their offset small.
xm42 bleed vtail vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; two unit tail fingers
xm43 bleed bleed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u ; bleed diode of a stage
xm44 outp bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; six fingers, a third of the side current with the other three units
xm45 outp bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm46 outp bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm47 outp bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm48 outn bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm49 outn bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm50 outn bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder
xm51 outn bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder

* loads
xr1 vdd outp vss rppd w=10u l=6.85u b=0 ; 185 ohm for the stage gain, 57 um2 keeps the load offset near 0.15 mV
xr2 vdd outn vss rppd w=10u l=6.85u b=0 ; matched load
.ends pld_lim_in
