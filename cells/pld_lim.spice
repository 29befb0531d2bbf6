* Limiting stage with neutralised pair

.subckt pld_lim inp inn outp outn vtail vdd vss nf=12 rscale=1 nbleed={2*nf}

* Every pair finger stays 1.45 um wide and every tail finger 5 um, so a stage scales by finger
* count and its narrow-width effects match the bias replica, which uses 4-finger units.
.param ntail={20*nf}
.param nneut={6*nf}
.param rload={rscale*25000/(5.8*nf)}

* input pair, inp side
xm1 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; about 19 uA/um at typical, as dense as the tail headroom at ss_hot allows
xm2 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; four units a side average the per-instance length error
xm3 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit
xm4 outn inp tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit

* input pair, inn side
xm5 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit
xm6 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit
xm7 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit
xm8 outp inn tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nf} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched unit

* tail
xm9 tail vtail vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m={ntail} ad=0.95p as=0.95p pd=5.38u ps=5.38u ; 2.5 fingers per pair finger, short, so its saturation voltage sits near the weak-inversion floor

* Bleed 45 percent of each side's current past the loads, so the load drop stays near 0.25 V at
* ss_hot and the next tail keeps its headroom. More bleed costs more in the bleeders' output
* conductance than it saves in drop.
xm10 bleed vtail vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; two unit tail fingers
xm11 bleed bleed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u ; diode at the bleeders' density
xm12 outp bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m={nbleed} ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; 0.45 of the side current, short for the least drain capacitance per microamp
xm13 outn bleed vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m={nbleed} ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder

* loads
xr1 vdd outp vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; 10 dB at the servo current, 4 um wide for matching
xr2 vdd outn vss rppd w=4u l={4u*(rload-17.5)/260} b=0 ; matched load

* Neutralise with devices of the pair's own kind, so the capacitance tracks C_gd over every corner.
* Off at zero V_GS, each finger gives about two thirds of a pair finger's C_gd. One and a half
* times the pair's fingers over-neutralise slightly, which buys the chain 25 percent of bandwidth
* for about 1 dB of peaking.
xm14 outp inp outp vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nneut} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; drain and source on the opposite output
xm15 outn inn outn vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m={nneut} ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; matched to xm14
.ends pld_lim
