* Trim current DAC

.subckt pld_dac outp outn t0 t1 t2 t3 t4 t5 t6 half idac vdd vss

* Reference diode
* 10 uA into 7.5 unit widths gives a 1.33 uA unit, a 0.156 mV input-referred LSB on the 185 ohm stage 1 loads.
xref idac idac vss vss sg13_lv_nmos w=3.75u l=8u ng=8 ad=0.713p as=0.853p pd=6.79u ps=8.33u ; 7.5 units of 0.5u/8u for 10 uA

* Binary unit array
* Every source is built from 0.5u/8u units at gm/Id 5, which holds the step from code 63 to 64 within 0.1 LSB sigma.
xsrc0 src0 idac vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit
xsrc1 src1 idac vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u ; 2 units
xsrc2 src2 idac vss vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u ; 4 units
xsrc3 src3 idac vss vss sg13_lv_nmos w=4u l=8u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; 8 units
xsrc4 src4 idac vss vss sg13_lv_nmos w=8u l=8u ng=16 ad=1.52p as=1.67p pd=14.1u ps=15.7u ; 16 units
xsrc5 src5 idac vss vss sg13_lv_nmos w=16u l=8u ng=32 ad=3.04p as=3.19p pd=28.2u ps=29.8u ; 32 units
xsrc6 src6 idac vss vss sg13_lv_nmos w=32u l=8u ng=64 ad=6.08p as=6.23p pd=56.3u ps=57.9u ; 64 units

* Balance and half-LSB units
* The balance unit always sinks from outn so that code 64 is zero. The half unit adds to outn while half is high, raising outp-outn by half an LSB.
xsrcb sumn idac vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit
xsrch srch idac vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1 unit

* Steering switches
xswp0 sump t0 src0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.3 uA, minimum useful width
xswn0 sumn t0b src0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.3 uA, minimum useful width
xswp1 sump t1 src1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 2.7 uA, minimum useful width
xswn1 sumn t1b src1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 2.7 uA, minimum useful width
xswp2 sump t2 src2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 5.3 uA at 9 uA/um
xswn2 sumn t2b src2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 5.3 uA at 9 uA/um
xswp3 sump t3 src3 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 11 uA at 9 uA/um
xswn3 sumn t3b src3 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 11 uA at 9 uA/um
xswp4 sump t4 src4 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; 21 uA at 9 uA/um
xswn4 sumn t4b src4 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; 21 uA at 9 uA/um
xswp5 sump t5 src5 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u ; 43 uA at 9 uA/um
xswn5 sumn t5b src5 vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u ; 43 uA at 9 uA/um
xswp6 sump t6 src6 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u ; 85 uA at 9 uA/um
xswn6 sumn t6b src6 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u ; 85 uA at 9 uA/um
xswhn sumn half srch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.3 uA, minimum useful width
xswhd vdd halfb srch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; dumps the half unit into vdd

* Output cascodes
* The gates are tied to vdd, which needs no bias line. The switch row then sits about 0.55 V below vdd, leaving the unit sources at least 0.39 V at ss_cold.
xcasp outp vdd sump vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23u ps=28.6u ; 170 uA full scale at 9 uA/um
xcasn outn vdd sumn vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23u ps=28.6u ; 170 uA full scale at 9 uA/um

* Local complements
xinvn0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvp0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold
xinvn1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvp1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold
xinvn2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvp2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold
xinvn3 t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvp3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold
xinvn4 t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvp4 t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold
xinvn5 t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives 7 fF of switch gate
xinvp5 t5b t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the NMOS for a mid threshold
xinvn6 t6b t6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 14 fF of switch gate
xinvp6 t6b t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the NMOS for a mid threshold
xinvnh halfb half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static load, minimum
xinvph halfb half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for a mid threshold

.ends
