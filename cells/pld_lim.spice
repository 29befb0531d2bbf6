* Limiting stage with neutralised pair

.subckt pld_lim inp inn outp outn vtail vdd vss scale=1

* Every finger stays 1.45 um wide in the pair and 5 um in the tail, so a stage scales by finger count.
* Narrow-width effects then match between the stages and the bias replica, which uses 4-finger units.
.param nf={floor(12*scale+0.5)}
.param wunit={nf*1.45u}
.param ntail={14*nf}
.param wtail={ntail*5u}
.param rload={500*12/nf}
.param cneut={sqrt(3.7*nf)*1u}
.param nbleed={max(1,floor(nf/2))}
.param wbleed={1.75u*nf}

* input pair, inp side
xm1 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; 11 uA/um at typical, for a V_GS low enough that every tail keeps 50 mV over its saturation voltage at ss_hot
xm2 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; four units a side average the per-instance length error
xm3 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit
xm4 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit

* input pair, inn side
xm5 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit
xm6 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit
xm7 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit
xm8 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as={((nf-2)*0.2755p+0.986p)/nf} pd=1.83u ps={1.83u+3.5u/nf} ; matched unit

* tail
xm9 tail vtail vss vss sg13_lv_nmos w=5u l=0.4u ng=1 m={ntail} ad=0.95p as={(3.4p+(ntail-2)*0.95p)/ntail} pd=5.38u ps={5.38u+10.6u/ntail} ; 1.8 uA/um holds its saturation voltage to 0.15 V at ss_hot

* Bleed a quarter of each side's current past the loads, so the output common mode sits near
* VDD - 0.3 V and the next tail keeps its headroom at ss_hot. The bias branch copies two tail fingers.
xm10 bleed vtail vss vss sg13_lv_nmos w=5u l=0.4u ng=1 m=2 ad=0.95p as=1.7p pd=5.38u ps=10.68u ; two unit tail fingers
xm11 bleed bleed vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, 0.2 um for less output conductance on the stage outputs
xm12 outp bleed vdd vdd sg13_lv_pmos w={wbleed/nbleed} l=0.2u ng=1 m={nbleed} ad={wbleed*0.19u/nbleed} as={(wbleed*0.19u+0.34p)/nbleed} pd={wbleed/nbleed+0.38u} ps={wbleed/nbleed+0.38u+2u/nbleed} ; 0.875 nf diode widths, a quarter of the side current
xm13 outn bleed vdd vdd sg13_lv_pmos w={wbleed/nbleed} l=0.2u ng=1 m={nbleed} ad={wbleed*0.19u/nbleed} as={(wbleed*0.19u+0.34p)/nbleed} pd={wbleed/nbleed+0.38u} ps={wbleed/nbleed+0.38u+2u/nbleed} ; matched bleeder

* loads
xr1 vdd outp vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; 10 dB at the servo current, 4 um wide for matching
xr2 vdd outn vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; matched load

* Over-neutralise to about twice C_gd, which cancels the Miller load this stage puts on the previous one.
* More gives gain peaking at the ss corners, where the MIM is 10 percent high.
xc1 inp outp cap_cmim w={cneut} l={cneut} ; 2.55 um2 of MIM per um of pair width, 0.7 dB peak at ss_hot and 1.42 GHz at ff_cold
xc2 inn outn cap_cmim w={cneut} l={cneut} ; matched to xc1
.ends pld_lim
