* A unit whose parts have fingers of two widths, which one finger with m copies cannot write

.subckt unit_narrow D G S sub
X0 D G S sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
.ends

.subckt unit_wide D G S sub
X0 D G S sub sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
.ends

.subckt top inp outn vdd vss vtail
Xx1_xm1__1 outn inp vss vss unit_narrow
Xx1_xm1__2 outn inp vss vss unit_wide
.ends
