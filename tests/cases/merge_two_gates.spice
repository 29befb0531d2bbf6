* A unit whose parts sit on two gates, which no drawn unit may have

.subckt unit_one D G S sub
X0 D G S sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
.ends

.subckt top inp outn vdd vss vtail
Xx1_xm1__1 outn inp vss vss unit_one
Xx1_xm1__2 outn vdd vss vss unit_one
.ends
