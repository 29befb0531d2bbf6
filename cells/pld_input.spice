* PukLogDetect input network

.subckt pld_input rfin inp inn vcm short vdd vss

* termination and coupling
xr_term rfin vss vss rsil w=10u l=70.2u b=0 ; 50 ohm at typical, wide for the RF current
xc_couple rfin inp cap_cmim w=63.2u l=63.2u ; 6 pF, 0.3 dB of loss into the stage 1 gate load

* input bias from vcm
xr_bias_inp inp vcm vss rppd w=0.5u l=23.1u b=0 ; 12 kohm puts the coupling corner near 2 MHz
xr_bias_inn inn vcm vss rppd w=1u l=4.4u b=0 ; 1.2 kohm for a 15 ns decoupling time constant

* decoupling of inn
xc_decouple_1 inn vss cap_cmim w=63.2u l=63.2u ; two 6 pF plates keep at least 10 pF at the low capacitor corner
xc_decouple_2 inn vss cap_cmim w=63.2u l=63.2u

* switch drive
* The dummies are driven from the switch gate through a second inverter, so they turn on about 60 ps
* after the switch turns off, with the same edge rate.
xm_drive_p gate_switch short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens the switch with an 80 ps edge
xm_drive_n gate_switch short vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half the PMOS width for equal edges
xm_dummy_drive_p gate_dummy gate_switch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same load as the switch gate, same drive
xm_dummy_drive_n gate_dummy gate_switch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns the dummies on with a 70 ps edge

* carrier shunt while calibrating
* rfin sits at 0 V, so the shunt has the whole supply as gate drive. Its charge at turn-off goes into the
* 25 ohm source and termination, and inp returns to its level once rfin is back at 0 V.
* Off, it conducts once rfin swings about 0.4 V below ground, which clips the negative half wave above
* the input range (1.4 dB at +5 dBm at tt) and leaves -7 dBm untouched.
xm_shunt_drive_p gate_shunt_b short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; own path from short, so the switch and dummy edges keep their timing
xm_shunt_drive_n gate_shunt_b short vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half the PMOS width for equal edges
xm_shunt_gate_p gate_shunt gate_shunt_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=0.76p as=1.36p pd=4.38u ps=8.68u ; swings the 0.4 pF shunt gate in about 0.4 ns
xm_shunt_gate_n gate_shunt gate_shunt_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.38p as=0.68p pd=2.38u ps=4.68u ; holds the gate at 0 V against the carrier through the shunt's C_gd
xm_shunt rfin gate_shunt vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=30 ad=1.9p as=2p pd=10.38u ps=11.0667u ; 2.1 ohm at tt and 2.9 ohm at ss_hot, 21 dB under the 25 to 29 ohm of source and termination

* short switch with half-size dummies
xm_short inp gate_switch inn vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 310 ohm, small enough that its release charge stays near 10 uV after dummies
xm_dummy_inp inp gate_dummy inp vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; half the switch, takes back its charge on inp
xm_dummy_inn inn gate_dummy inn vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; half the switch, takes back its charge on inn

* wire load estimates
xwire_rfin rfin vss cparasitic c=20f
xwire_inp inp vss cparasitic c=5f
xwire_inn inn vss cparasitic c=5f
xwire_gate_switch gate_switch vss cparasitic c=2f
xwire_gate_dummy gate_dummy vss cparasitic c=2f
xwire_gate_shunt gate_shunt vss cparasitic c=10f
xwire_gate_shunt_b gate_shunt_b vss cparasitic c=2f
.ends pld_input
