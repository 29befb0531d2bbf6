* Limiting stage with neutralised pair

.subckt pld_lim inp inn outp outn vtail vdd vss scale=1

* Every finger stays 1 um wide in the pair and 2.5 um in the tail, so a stage scales by finger count.
* Narrow-width effects then match between the stages and the bias replica, which uses 4-finger units.
.param nf={floor(12*scale+0.5)}
.param wunit={nf*1u}
.param ntail={14*nf}
.param wtail={ntail*2.5u}
.param rload={500*12/nf}
.param cneut={sqrt(1.8*nf)*1u}
.param nbleed={max(1,floor(nf/2))}
.param wbleed={1.75u*nf}

* input pair, inp side
xm1 outn inp tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; 18 uA/um at typical, the f_T that 3.5 GHz a stage needs
xm2 outn inp tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; four units a side average the per-instance length error
xm3 outn inp tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit
xm4 outn inp tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit

* input pair, inn side
xm5 outp inn tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit
xm6 outp inn tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit
xm7 outp inn tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit
xm8 outp inn tail vss sg13_lv_nmos w={wunit} l=0.13u ng={nf} ad={wunit*0.19u} as={0.68p+(nf-2)*0.19p} pd={nf*1.38u} ps={nf*1.38u+2.6u} ; matched unit

* tail
xm9 tail vtail vss vss sg13_lv_nmos w={wtail} l=0.4u ng={ntail} ad={wtail*0.19u} as={1.7p+(ntail-2)*0.475p} pd={ntail*2.88u} ps={ntail*2.88u+5.6u} ; 4 uA/um, low overdrive for the 0.13 V left at ss_hot

* Bleed a quarter of each side's current past the loads, so the output common mode sits near
* VDD - 0.3 V and the next tail keeps about 0.13 V at ss_hot. The bias branch copies two tail fingers.
xm10 bleed vtail vss vss sg13_lv_nmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; two unit tail fingers
xm11 bleed bleed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA/um diode
xm12 outp bleed vdd vdd sg13_lv_pmos w={wbleed} l=0.13u ng={nbleed} ad={wbleed*0.19u} as={wbleed*0.19u+0.34p} pd={wbleed+nbleed*0.38u} ps={wbleed+nbleed*0.38u+2u} ; 0.875 nf diode widths, a quarter of the side current
xm13 outn bleed vdd vdd sg13_lv_pmos w={wbleed} l=0.13u ng={nbleed} ad={wbleed*0.19u} as={wbleed*0.19u+0.34p} pd={wbleed+nbleed*0.38u} ps={wbleed+nbleed*0.38u+2u} ; matched bleeder

* loads
xr1 vdd outp vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; 10 dB at the servo current, 4 um wide for matching
xr2 vdd outn vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; matched load

* Over-neutralise to 1.5 C_gd, which also lowers the load that this stage puts on the previous one.
xc1 inp outp cap_cmim w={cneut} l={cneut} ; 1.5 C_gd of one side
xc2 inn outn cap_cmim w={cneut} l={cneut} ; 1.5 C_gd of one side
.ends pld_lim
