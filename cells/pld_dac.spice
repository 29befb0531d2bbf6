* Trim current DAC

.subckt pld_dac outp outn t0 t1 t2 t3 t4 t5 t6 half idac vdd vss

* Reference diode
* 10.6 uA into six units gives a 1.77 uA unit. A step is divided by stage 1's transconductance, not by a
* fixed gain, so the span is about 9.6 mV each way at typical.
xref idac idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=6 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; six array units for 10.6 uA

* Binary unit array
* Every source is built from 0.75u/8u units at gm/Id 6. The width keeps every unit 46 mV over its saturation
* voltage at ss_hot with the whole current in one cascode.
* The kit draws an instance's width and length errors once, whatever its m, so the large bits are groups of
* eight units, each an instance of its own. One instance a bit gave about five times the carry-step spread.
xsrc0 src0 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 1 unit
xsrc1 src1 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=2 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 2 units
xsrc2 src2 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=4 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 4 units
xsrc3 src3 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 8 units
xsrc4_1 src4 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; group 1 of 2, 16 units in all
xsrc4_2 src4 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc5_1 src5 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; group 1 of 4, 32 units in all
xsrc5_2 src5 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc5_3 src5 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc5_4 src5 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_1 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; group 1 of 8, 64 units in all
xsrc6_2 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_3 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_4 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_5 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_6 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_7 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group
xsrc6_8 src6 idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 m=8 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; matched group

* Balance and half-LSB units
* The balance unit always sinks from outn so that code 64 is zero. The half unit adds to outn while half is high, raising outp-outn by half an LSB.
xsrcb sumn idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; one array unit
xsrch srch idac vss vss sg13_lv_nmos w=0.75u l=8u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; one array unit

* Steering switches
* Bits 1 and 2 run at half the density of the wide bits. Their narrow fingers drop more, which costs their sources headroom at ss_hot.
xswp0 sump t0 src0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.7 uA, minimum useful width
xswn0 sumn t0b src0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.7 uA, minimum useful width
xswp1 sump t1 src1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 3.3 uA at 5.6 uA/um
xswn1 sumn t1b src1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 3.3 uA at 5.6 uA/um
xswp2 sump t2 src2 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 6.7 uA at 5.3 uA/um
xswn2 sumn t2b src2 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 6.7 uA at 5.3 uA/um
xswp3 sump t3 src3 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 13 uA at 11 uA/um
xswn3 sumn t3b src3 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; 13 uA at 11 uA/um
xswp4 sump t4 src4 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=2 ad=0.2375p as=0.425p pd=1.63u ps=3.18u ; 27 uA at 11 uA/um
xswn4 sumn t4b src4 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=2 ad=0.2375p as=0.425p pd=1.63u ps=3.18u ; 27 uA at 11 uA/um
xswp5 sump t5 src5 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=2 ad=0.475p as=0.85p pd=2.88u ps=5.7u ; 53 uA at 11 uA/um
xswn5 sumn t5b src5 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=2 ad=0.475p as=0.85p pd=2.88u ps=5.7u ; 53 uA at 11 uA/um
xswp6 sump t6 src6 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=4 ad=0.475p as=0.6625p pd=2.875u ps=4.275u ; 107 uA at 11 uA/um
xswn6 sumn t6b src6 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=4 ad=0.475p as=0.6625p pd=2.875u ps=4.275u ; 107 uA at 11 uA/um
xswhn sumn half srch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1.7 uA, minimum useful width
xswhd vdd halfb srch vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; dumps the half unit into vdd

* Output cascodes
* The gates are tied to vdd, which needs no bias line. At full scale the switch row then sits about 0.63 V below vdd
* at ss_hot and 0.67 V at ss_cold, leaving the unit sources 0.39 V and 0.34 V.
xcasp outp vdd sump vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=8 ad=0.475p as=0.5687p pd=2.875u ps=3.575u ; 213 uA full scale at 11 uA/um
xcasn outn vdd sumn vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=8 ad=0.475p as=0.5687p pd=2.875u ps=3.575u ; 213 uA full scale at 11 uA/um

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
