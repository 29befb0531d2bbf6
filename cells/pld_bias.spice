* Bias and servo block

.subckt pld_bias ibias vtail vtail_fb vcm vrect vrect_fb idac vdd vss

* reference current
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong inversion, drain-voltage error about 1 percent per 0.1 V
xm2 pbias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 uA into the PMOS reference
xm3 pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=1.52p as=2.72p pd=8.38u ps=16.68u ; 1.25 uA/um, same density as the rectifier mirror
xm4 amp_tail ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 uA gain amplifier tail
xm5 replica_inn ibias vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u ; 5 uA test step sink, large so that its ratio to the gain reference holds to about 1 percent
xm6 gain_ref ibias vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u ; 5 uA gain reference sink
xm6b balance_ref ibias vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=0.76p as=0.76p pd=4.38u ps=4.38u ; the same 5 uA from the other replica output
xm7 replica_inp pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=1.52p as=1.52p pd=8.38u ps=8.38u ; 5 uA test step source
xm8 vref pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=1.52p as=2.72p pd=8.38u ps=16.68u ; 20 uA into the rppd reference
xm9 rect_amp_tail pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 ad=0.76p as=1.36p pd=4.38u ps=8.68u ; 10 uA rectifier amplifier tail
xm10 idac pbias vdd vdd sg13_lv_pmos w=4.25u l=2u ng=1 m=2 ad=0.8075p as=1.445p pd=4.63u ps=9.18u ; 10.6 uA DAC reference, since 10 uA left 7.98 mV of trim reach with ss MOS and bcs resistors, where the servo raises stage 1's gm

* replica input common mode
* Three units, because the replica's gain near its tails' limit moves with this level. With one
* unit its threshold spread took a third off the replica's largest gain in one sample of 64, and
* the servo then found no working point.
xm11_1 vcmr vcmr cmr_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit, gate at its own drain like a balanced stage
xm11_2 vcmr vcmr cmr_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm11_3 vcmr vcmr cmr_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm12 cmr_tail vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=30 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; tail share of three units
xm13 bleed_cmr vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; two unit tail fingers
xm14 bleed_cmr bleed_cmr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u ; bleed diode of a stage
xm15 vcmr bleed_cmr vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=6 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; stage bleed fraction for three units
xr1 vdd vcmr_mid vss rppd w=4u l=10.78u b=0 ; 718 ohm, half of the three-unit load
xr2 vcmr_mid vcmr vss rppd w=4u l=10.78u b=0 ; 718 ohm, half of the three-unit load

* test step of 30 mV across the replica inputs
* The step compresses the replica by a few percent, most at ss_cold where the pairs run at their
* lowest density. R2 is set for 9.4 dB small-signal gain at tt, 9.6 dB at ss_hot and 9.8 dB at
* ss_cold, which keeps the tails 50 mV over V_DSAT at ss_hot.
xr3 replica_inp vcmr vss rppd w=1u l=11.27u b=0 ; 3 kohm, half of R1
xr4 vcmr replica_inn vss rppd w=1u l=11.27u b=0 ; 3 kohm, half of R1

* replica stage, six 4-finger units a side
* Six units a side hold the replica's own offset near 2.6 mV, a twelfth of the step, so that no
* sample leaves the replica short of the target gain.
xm16_1 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm16_2 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm16_3 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm16_4 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm16_5 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm16_6 replica_outp replica_inp replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_1 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_2 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_3 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_4 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_5 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm19_6 replica_outn replica_inn replica_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm22 replica_tail vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=120 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; tail share of twelve units
xr5 vdd replica_outp vss rppd w=4u l=10.78u b=0 ; 718 ohm, the stage load for 24 fingers a side
xr6 vdd replica_outn vss rppd w=4u l=10.78u b=0 ; 718 ohm, the stage load for 24 fingers a side

* replica bleed
xm23 bleed_replica vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; two unit tail fingers
xm24 bleed_replica bleed_replica vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u ; bleed diode of a stage
xm25 replica_outp bleed_replica vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=12 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; stage bleed fraction for six units
xm26 replica_outn bleed_replica vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=12 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; matched bleeder

* The servo sets replica_outn - replica_outp to the 5 uA drop across R2, which holds the replica's
* gain at R2 / R1. Both outputs carry the 5 uA, so the load adds no offset of its own.
xr7 replica_outn gain_ref vss rppd w=1u l=61.5u b=0 ; R2, a step gain of 2.68 on 30 mV
xr7b replica_outp balance_ref vss rppd w=1u l=61.5u b=0 ; matched to R2

* gain amplifier
xm27 amp_load_p replica_outp amp_tail vss sg13_lv_nmos w=16u l=1u ng=1 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; weak inversion, for the least offset from the mirrors' own errors
xm28 amp_load_n gain_ref amp_tail vss sg13_lv_nmos w=16u l=1u ng=1 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; matched input
xm29 amp_load_p amp_load_p vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=2 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; load diode, wide so its drop leaves the input pair saturated at ss_hot
xm30 amp_load_n amp_load_n vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=2 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; load diode
xm31 limit_drain amp_load_p vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=8 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; output source, four times the branch, so the tail gates slew at 0.5 V/us from the supply ramp
xm32 amp_sink amp_load_n vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=8 ad=3.04p as=3.04p pd=16.38u ps=16.38u ; four times the branch
xm33 amp_sink amp_sink vss vss sg13_lv_nmos w=4u l=4u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode near the tail gate voltage, so the output copy sees its own drain voltage
xm34 vtail amp_sink vss vss sg13_lv_nmos w=4u l=4u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; output sink, unity mirror


xc1 vtail vss cap_cmim w=20u l=20u ; 0.6 pF, sets the dominant pole with the stage tails

* Start the operating point near the servo's own solution. Above about 0.55 V on vtail the replica's
* tails leave saturation and its gain falls back under the target, which makes a second, false
* solution that a supply ramp never reaches but Newton's method can.
.nodeset v(vtail)=0.4

* Limit vtail to the gate voltage of a tail finger at 25 uA, two to three times its working current.
* Without the limit the servo has a second solution with vtail near 0.7 V, where the replica's tails
* have left saturation, its gain has fallen under the target and the amplifier keeps pushing up.
* The level shift runs at the density of the limiting device at full output, so the full 80 uA
* passes until vtail reaches the limit.
xm54 limit_gate pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=1.52p as=1.52p pd=8.38u ps=8.38u ; 40 uA
xm55 limit_gate limit_gate limit_mid vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=1.14p as=1.14p pd=6.38u ps=6.38u ; level shift
xm56 limit_mid limit_mid vss vss sg13_lv_nmos w=5u l=0.2u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; one tail finger
xm57 limit_drain limit_gate vtail vss sg13_lv_nmos w=8u l=0.5u ng=1 m=4 ad=1.52p as=1.52p pd=8.38u ps=8.38u ; passes the output source, cuts it off above the limit


* Start the tails from the supply ramp. While the replica draws no current its tail node follows its
* gates to about 0.7 V and this device charges vtail, until the replica conducts and its tail node
* falls under vtail.
xm58 vdd replica_tail vtail vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tens of microamps at start, nanoamps once running

* input common mode
xm35 vcm vcm cm_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm36 vcm vcm cm_tail vss sg13_lv_nmos w=1.45u l=0.13u ng=1 m=4 ad=0.2755p as=0.2755p pd=1.83u ps=1.83u ; 4-finger stage unit
xm37 cm_tail vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=20 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; tail share of two units
xm38 bleed_cm vtail_fb vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u ; two unit tail fingers
xm39 bleed_cm bleed_cm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u ; bleed diode of a stage
xm40 vcm bleed_cm vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 m=4 ad=0.4275p as=0.4275p pd=2.63u ps=2.63u ; stage bleed fraction for two units
xr8 vdd vcm vss rppd w=4u l=32.89u b=0 ; 2.16 kohm, the stage load for two units

* rectifier unit replica
xm41 unit_drain vrect_fb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit
xm42 unit_drain vrect_fb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit
xm43 unit_drain vrect_fb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit
xm44 unit_drain vrect_fb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit
xm45 unit_mirror vcmr unit_drain vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.38p as=0.68p pd=2.38u ps=4.68u ; 10 uA/um, holds the units near the rectifier tail voltage
xm46 unit_mirror unit_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=4 ad=1.52p as=2.12p pd=8.38u ps=12.53u ; 1.25 uA/um, drain error cancels against the reference mirror
xm47 vsense unit_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=4 ad=1.52p as=2.12p pd=8.38u ps=12.53u ; unity copy

* current-setting resistors
xr9 vref vss vss rppd w=2u l=38.2u b=0 ; 5 kohm, 0.1 V reference
xr10 vsense vsense_mid vss rsil w=1u l=193.8u b=0 ; 1.36 kohm
xr11 vsense_mid vss vss rsil w=1u l=193.8u b=0 ; 1.36 kohm, 2.71 kohm in all sets a 9.2 uA unit for a slope of 8 mV/dB at tt

* rectifier amplifier
xm48 vrect vsense rect_amp_tail vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=1.52p as=2.72p pd=8.38u ps=16.68u ; weak inversion for low offset, long for output resistance
xm49 rect_amp_load vref rect_amp_tail vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=1.52p as=2.72p pd=8.38u ps=16.68u ; matched input
xm50 rect_amp_load rect_amp_load vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode near the rect unit gate voltage, so the output copy sees its own drain voltage
xm51 vrect rect_amp_load vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; output sink, unity mirror
xc2 vrect vss cap_cmim w=20u l=20u ; 0.6 pF dominant pole
.ends pld_bias
