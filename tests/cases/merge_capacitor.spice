* A hierarchical extraction: a neutralising unit in two parts with its drain and source on
* one net, and a dummy load with both ends on vdd

.subckt unit_three D0 G S1 D2 S3 sub
X0 S1 G D0 sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X1 D2 G S1 sub sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X2 D2 G S3 sub sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
C0 D0 G 0.1f
.ends

.subckt load R1 R2 a_n400_n742# sub
X0 R1 R2 sub rppd l=7.42u w=4u
C0 a_n400_n742# sub 2f
C1 a_n400_n742# R1 0.4f
.ends

.subckt top inp outn vdd vss vtail
Xx2_xm14__1 outn inp outn outn outn vss unit_three
Xx2_xm14__2 outn inp outn outn outn vss unit_three
Xx2_dummy_3 vdd vdd x2_dummy_3/a_n400_n742# vss load
.ends
