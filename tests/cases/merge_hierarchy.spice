* A hierarchical extraction: two parts of one pair unit, two sinks drawn either way round,
* a shorted dummy and a load

.subckt unit_three D0 G S1 D2 S3 sub
X0 S1 G D0 sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X1 D2 G S1 sub sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X2 D2 G S3 sub sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
C0 D0 G 0.1f
C1 S1 sub 0.05f
.ends

.subckt unit_one D G S sub
X0 D G S sub sg13_lv_nmos ad=0.95p pd=5.76u as=1.7p ps=11.36u w=5u l=0.4u
.ends

.subckt load R1 R2 a_n400_n742# sub
X0 R1 R2 sub rppd l=7.42u w=4u
C0 a_n400_n742# sub 2f
C1 a_n400_n742# R1 0.4f
.ends

.subckt top inp outn vdd vss vtail
Xx1_xm1__1 outn inp tail outn tail vss unit_three
Xx1_xm1__2 tail inp outn tail outn vss unit_three
Xx1_dummy_1 tail tail tail tail tail vss unit_three
Xx1_xr2 vdd outn x1_xr2/a_n400_n742# vss load
Xx1_xm9 tail vtail vss vss unit_one
Xx1_xm10 vss vtail bleed vss unit_one
C0 inp outn 1.5f
C1 outn vss 3f
.ends
