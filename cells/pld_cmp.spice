* Offset comparator

.subckt pld_cmp inp inn clkc q vdd vss

* Decision filter
* Each side is 39.6 kohm into 63 fF and the latch input. The resistor also keeps the kickback off stage 6.
* Its shelf on stage 6 at RF is 0.2 dB, where 13 kohm cost 0.6 dB of the chain's 3 dB bandwidth.
xrfp inp fp vss rppd w=0.5u l=76.5u b=0 ; 39.6 kohm, forty times the stage 6 load
xrfn inn fn vss rppd w=0.5u l=76.5u b=0 ; matched to xrfp
xcfp fp vss cap_cmim w=6.5u l=6.5u ; 63 fF for tau near 3.5 ns with the latch input
xcfn fn vss cap_cmim w=6.5u l=6.5u ; matched to xcfp

* StrongARM input pair and clocked tail
* The tail is weak so that the pair, whose gates sit near vdd, works at low overdrive and keeps its gain over the latch pair. That cut the latch pair's share of the offset from 1.06 to 0.75 of its threshold spread.
xin1 dp fp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ad=0.38p as=0.53p pd=2.38u ps=3.53u ; 4 um2 for 2 mV offset sigma, which the chain gain divides by 1000
xin2 dn fn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 ad=0.38p as=0.53p pd=2.38u ps=3.53u ; matched to xin1
xtail tail clkc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1u/0.5u limits the tail current

* Regenerative pair
xln1 xa xb dp vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=2 ad=0.285p as=0.51p pd=1.88u ps=3.68u ; 1.5 um2, 3.2 mV sigma reaching the input at 0.75
xln2 xb xa dn vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=2 ad=0.285p as=0.51p pd=1.88u ps=3.68u ; matched to xln1
xlp1 xa xb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long, so its spread barely reaches the input
xlp2 xb xa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to xlp1

* Reset while clkc is low
xrsa xa clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharges xa within 1 ns
xrsb xb clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharges xb within 1 ns
xrdp dp clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharges dp so no charge is left from the last decision
xrdn dn clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharges dn so no charge is left from the last decision

* Output inverters
* The inverters load xa and xb equally whatever q holds, which a set-reset latch on them directly would not.
* Their threshold is low because xa and xb both sag to about 0.5 V before they split.
xian ya xa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; strong pull-down for a low threshold
xiap ya xa vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak pull-up for a low threshold
xibn yb xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; strong pull-down for a low threshold
xibp yb xb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak pull-up for a low threshold

* Set-reset latch
* ya rises when fp is above fn, which sets q.
xqpa qm yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair at four times the NMOS
xqpb q qb qm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair, drives q and the route to the controller
xqna q yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears q
xqnb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds q low
xbpa qbm ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirrors the q side
xbpb qb q qbm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirrors the q side
xbna qb ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors the q side
xbnb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors the q side

* Wire loads
xwfp fp vss cparasitic c=3f ; filter node to the pair
xwfn fn vss cparasitic c=3f ; filter node to the pair
xwxa xa vss cparasitic c=2f ; latch node
xwxb xb vss cparasitic c=2f ; latch node
xwq q vss cparasitic c=10f ; route to the controller

.ends
