* PukLogDetect full-wave rectifier

* mismatch=0 turns off the kit's mismatch draw in every device, so that a bench can place a
* nominal copy beside rectifiers that draw their own.
.subckt pld_rect inp inn iout vrect vdd vss mismatch=1

* pair a, wide device on inp
xa_wide wide inp tail_a vss sg13_lv_nmos w=0.2u l=0.13u ng=1 mm_ok={mismatch} m=10 ad=0.038p as=0.044p pd=0.58u ps=0.68u ; ten fingers of the narrow unit make the 10:1 split exact
xa_narrow narrow inn tail_a vss sg13_lv_nmos w=0.2u l=0.13u ng=1 mm_ok={mismatch} ad=0.068p as=0.068p pd=1.08u ps=1.08u ; 0.2 um unit holds the input near 2.6 fF, a tenth of stage 6
xa_tail tail_a vrect vss vss sg13_lv_nmos w=2u l=1u ng=1 mm_ok={mismatch} ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit, 10 uA from vrect

* pair b, wide device on inn
xb_wide wide inn tail_b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 mm_ok={mismatch} m=10 ad=0.038p as=0.044p pd=0.58u ps=0.68u ; ten fingers of the narrow unit make the 10:1 split exact
xb_narrow narrow inp tail_b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 mm_ok={mismatch} ad=0.068p as=0.068p pd=1.08u ps=1.08u ; 0.2 um unit holds the input near 2.6 fF, a tenth of stage 6
xb_tail tail_b vrect vss vss sg13_lv_nmos w=2u l=1u ng=1 mm_ok={mismatch} ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rect unit, 10 uA from vrect

* standing current cancellation
* The narrow drains carry one tenth of the wide drains at zero input, so a 1:10 copy of the wide
* current cancels them and the output diode starts from zero current. Where mismatch leaves more
* cancel than narrow current, the diode turns off and the output shows a small dead zone instead.
xp_wide wide wide vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 mm_ok={mismatch} m=10 ad=1.52p as=1.76p pd=8.38u ps=10.04u ; low density lifts the wide drains close to the narrow ones, so drain-induced error stays small
xp_cancel narrow wide vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 mm_ok={mismatch} ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one finger of the wide diode, one tenth of its current

* output mirror
xp_diode narrow narrow vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 mm_ok={mismatch} ad=0.68p as=0.68p pd=4.68u ps=4.68u ; up to 9 uA of rectified current
xp_out iout narrow vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 mm_ok={mismatch} m=10 ad=0.38p as=0.44p pd=2.38u ps=2.84u ; ten copies of the diode, 90 uA full scale, 6 percent low at 0.7 V and 1.08 V

* wire load estimates
xwire_inp inp vss cparasitic c=0.3f
xwire_inn inn vss cparasitic c=0.3f
xwire_tail_a tail_a vss cparasitic c=0.5f
xwire_tail_b tail_b vss cparasitic c=0.5f
.ends pld_rect
