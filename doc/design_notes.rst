Design notes
============

These are the failures met while the detector was designed and drawn, each
with its cause and its fix. Figures come from ngspice runs, either ``signoff
sim`` on the benches of ``signoff/puklogdetect.toml`` or short decks of the
one block, at tt unless another corner is named. They are on the schematic
unless they name the extracted chain.

Limiting chain
--------------

Narrow tail fingers
   Scaling the stages by finger width left stage 6 with 28 percent less tail
   current than stage 2 at the same vtail, because narrow fingers conduct less
   in weak inversion. The pair fingers are now 1 um and the tail fingers 2.5 um
   in every stage, a stage scales by finger count, and the bias replica uses
   the same units.

Output common mode too low
   At 10 dB and 3.5 GHz a stage dropped 0.37 to 0.43 V across its loads,
   because the output conductance of the 0.13 um pair inflates the drop needed
   for the gain. At ss_hot the tails were squeezed, stage gains alternated and
   the chain reached only 57 dB. A PMOS bleeder now carries a quarter of each
   side's current past the loads, and the tails run at 4 uA/um.

Stage 1 common mode and bleeder offset
   Stage 1 sat at a common mode unlike the later stages, which seeded the
   alternation, and a bleeder drawn as one instance a side added 0.70 mV of
   offset. Stage 1 now bleeds about an eighth of its side current through four
   units a side, and its pair has 20 units a side.

Bias mirror errors
   The PMOS bias mirror read 15 percent high, from one 8/1 um NMOS mirror pair
   at unequal drain voltages, and the rectifier servo amplifier had 10 mV of
   offset. The mirrors are now 4/4 um with their diodes near the output
   voltage, and the rectifier amplifier is a five-transistor stage.

Decision filter shelf
   With a 1.5 kohm stage 6 load, the 13.5 kohm decision filter cost 0.9 dB at
   RF and the chain fell to 1.15 GHz at ss_cold. The taper is now 0.84 a stage,
   so stage 6 keeps a 1 kohm load, and the chain reaches 1.28 GHz at ss_cold.

Current density
   Running the later stages at 19.7 uA/um would give about 8 percent more
   bandwidth, but the pairs are held at 17.9 uA/um to stay within 18 uA/um at
   typical. The bandwidth margin after extraction is the main risk that
   remains.

Tails in triode at ss_hot
   An operating point of the first cut showed every tail from stage 2 on
   38 mV below PSP's saturation voltage at ss_hot (tail node 0.13 V against a
   V_DSAT of 0.17 V), and only 50 mV above it at ss_cold. The servo held the
   pairs at 16 uA/um at ss_hot, where gm/Id is only 10, and the output
   conductance of the 0.13 um pairs and bleeders took a quarter of the load
   conductance, so the drop across the loads had to grow to 0.32 V for the
   10 dB. A larger bleed fraction and a longer pair did not help, because the
   servo raised the current to make up for the extra conductance. The pair
   fingers are now 1.45 um wide, so the servo settles near 11 uA/um at tt
   with gm/Id of 12, the tail fingers are 5 um wide, which lowers V_DSAT to
   0.15 V at ss_hot, and the bleeders are 0.2 um long. The headroom bench now
   reports at least 63 mV at ss_hot on every stage, and the project row
   tail_headroom holds it at 50 mV or more at every corner.

Bandwidth short of margin before drawing
   The first cut reached 1.28 GHz at ss_cold, 7 percent over the limit with
   estimated wire loads only, and the wider pairs above cost another
   20 percent. Two changes brought it back. The decision filter resistor is
   now 39.6 kohm (with 63 fF), so its shelf on stage 6 at RF fell from 0.6 to
   0.2 dB. The neutralising capacitors went from 1.8 to 2.55 um2 of MIM per
   um of pair width, about twice C_gd, which cancels the Miller load of each
   stage on the one before. The MIM is 10 percent high at the ss corners and
   10 percent low at ff_cold, so more neutralisation shows up as gain
   peaking at ss_hot while ff_cold stays the slowest corner. chain_ac now
   gives 1.60 GHz at tt and 1.42 to 1.67 GHz over the four corners, with a
   0.7 dB peak near 1.1 GHz at ss_hot and none at tt or ff_cold. Drawn and
   extracted, the chain reaches 1.49 GHz at tt and 1.40 GHz at ss_cold, its
   slowest corner (``signoff run signoff/pld_chain.toml``).

Bias current over budget
   The bias block drew 1.05 mA at ff_cold. The common-mode replica now has one
   unit and the rectifier mirror is 1:1.

Fringe capacitance lost with the finger count
   The kit's lv model card divides a device's outer fringe capacitance by its
   finger count (cfrw = 2e-16/ng), so a unit written with ng fingers carries
   1/ng of the fringe that its drawn fingers have. Twelve 1.45 um fingers at
   V_GS = V_DS = 0.6 V give 21.6 fF of gate capacitance written with ng=12 and
   27.9 fF written as one finger with m=12 or as twelve single fingers (bench
   device_form at tt). Every cell, and every unit of the merged extraction,
   is now one finger's device with m copies and ng=1. Written that way the
   landed chain reached only 0.94 GHz at tt, 1.00 GHz at ss_hot, 0.92 GHz at
   ss_cold and 0.87 GHz at ff_cold on its schematic (chain_ac at four
   corners), against 1.49 GHz before.

Bandwidth on the faithful netlist
   Three things were tried before the stages were redesigned, each at tt,
   ss_hot and ff_cold on chain_ac with the servo closed.

   * Denser pairs. With the load resistance per unit width 28 percent lower
     the chain gained 22 percent at tt, but the tails kept only 1 mV over
     their saturation voltage at ss_hot. At 43 percent lower it gained
     40 percent, with the tails 90 mV under it and 18.6 mA drawn.
   * Neutralising devices of the pair's kind in place of the MIM capacitors,
     drain and source on the opposite output and gate on the input. Off at
     zero V_GS, such a finger couples 1.76 fF against the pair finger's
     0.88 fF of C_gd (tt, 1 GHz), and it tracks C_gd over every corner, where
     the MIM is 10 percent high at ss and low at ff. At the same fingers as
     the pair, the chain went from 0.94 to 1.02 GHz at tt and from 0.88 to
     1.09 GHz at ff_cold. One and a half times the pair's fingers gave 1.25
     and 1.35 GHz with 0.7 to 0.9 dB of peaking. Twice gave 8 dB of peaking.
   * A steeper taper (stages of 12, 9, 7, 5 and 4 fingers a unit). With
     15 to 25 fF of wiring on each output the smaller stages lost more to
     their fixed loads than they gained, and the chain was 6 to 8 percent
     slower.

   A probe of a stage between stages like itself, 25 fF of wiring a side
   and the real rectifier, latch and bias loads, then showed what set the
   rest. The bleeders' output conductance costs more than the drop they save
   (more bleed left the tail margin flat at ss_hot), 0.13 um bleeders beat
   0.2 um ones by 8 percent in bandwidth, and each 5 fF of wiring a side
   costs about 5 percent. The stages now run at about 14 uA/um at tt
   (25 kohm um of load per unit width), bleed 45 percent of the side current
   through 0.13 um PMOS, neutralise with one and a half times the pair's
   fingers, and keep their tails at 5/0.2 um. The schematic chain reaches
   1.68 GHz at tt, 1.56 GHz at ss_hot, 1.48 GHz at ss_cold and 1.76 GHz at
   ff_cold (chain_ac with ``--schematic``), with 0.8 to 1.5 dB of peaking
   between 2 and 3 GHz.

Gain servo step and replica size
   The servo set the replica's gain for a 0.1 V step, and the 5 uA gain
   reference was drawn from one replica output only, which shifted it by
   5 uA times the load. At the new density the step compressed the replica,
   most at the cold corners, and the stage gains came out 0.3 to 0.7 dB
   under the target. Both replica outputs now carry the 5 uA. A 20 mV step
   on the three-unit replica set the stages within 0.01 dB of the replica at
   every corner, but the replica's own offset (about 3.7 mV sigma) was then a
   fifth of the step. In the first full run 4 of 64 seeded calibrations and
   2 of 30 offset samples found a replica whose gain never reached the
   target, a servo held at its limit and a chain without current. The step
   is now 30 mV and the replica has six units a side (offset near 2.6 mV, a
   twelfth of the step). The step compresses the replica a little, most at
   ss_cold, and R2 is set for 9.4 dB at tt, 9.6 dB at ss_hot and 9.8 dB at
   ss_cold at 10 MHz (9.7 to 10.3 dB at 900 MHz). A 50 mV step compressed it
   by 1 dB at tt and 2 dB at ss_cold.

Second solution of the gain servo
   Above about 0.55 V on vtail the replica's tails leave saturation, its
   gain falls back under the target and the amplifier keeps pushing up, so
   the servo has a second solution near 0.7 V with the chain latched and
   78 mA drawn. Newton's method landed there at tt and ss_hot, so chain_ac,
   headroom and every other operating point failed. An NMOS in series with
   the amplifier's output source now cuts it off 60 to 110 mV above the
   working point (0.47 to 0.53 V over the corners, against 0.36 to 0.47 V
   working and at least 0.55 V for the false solution), and a
   nodeset at 0.4 V starts Newton's method in the right place. A first limit
   at 15 uA in the level shift sat only 3 to 25 mV above the working point
   and quietly set vtail itself, so the loop had no gain at ss_hot and the
   stab bench found no unity crossing.

Slow start from the supply ramp
   With a 20 mV step the gain reference is only 65 mV, and the amplifier,
   whose inputs sit at the supply until the replica conducts, steered only
   a tenth of its current. vtail crept up at 25 to 40 mV/us and every
   nominal calibration, which releases reset 1 us after the ramp, missed its
   residual. The amplifier now has a 20 uA tail and four-times output
   mirrors, and an NMOS from vdd to vtail, gated by the replica's tail node,
   charges the tail gates until the replica conducts. vtail settles about
   0.5 us after the ramp at tt.

Amplifier in triode at ss_hot
   Once the amplifier's loads were made long for their mirrors' accuracy,
   their drop at ss_hot left the input pair 40 mV of V_DS, and the servo
   settled 4.4 mV off its input, 0.6 dB of gain. The loads are now
   16/2 um and the input pair 16/1 um in weak inversion, which leaves at
   most 1.1 mV over the corners.

Gain and headroom over corners
   The stages' gain follows the replica's, and the replica lands 0.2 dB
   higher at ss_hot than at tt, where the tails have the least room.
   Each 0.1 dB at ss_hot costs about 6 mV of tail margin. An rsil fifth in
   R1 lowered the gain at 85 C by 0.3 dB, but it also raised it at -40 C,
   where the 30 mV step already reads highest, so R1 is rppd alone and the
   target is set for the tails' 50 mV at ss_hot (52 mV on the schematic).

Stage 6 short of gain at 900 MHz
   Stage 6 carries its own neutralising devices but has no neutralised
   stage after it to cancel them, so at ss_cold it gave only 8.6 dB at
   900 MHz. Fewer neutralising fingers on it cost stage 5 more than stage 6
   gained. Stage 6 now has a 20 percent larger load and 15 bleeder fingers
   instead of 12, which keeps its output common mode, and gives 9.2 to
   9.6 dB.

Common-mode generator of the replica
   The replica's gain near its tails' limit moves with its input common
   mode, which a one-unit diode-connected stage set. In one seeded sample of
   64 (sample 8, at tt and at ss_hot) that unit's threshold spread took a
   third off the replica's largest gain, below the target, so the servo sat
   at its limit and the chain ran without current. Turning off the mismatch
   of that unit alone brought the replica's gain back to 3.4 from 2.4 at
   0.39 V on vtail. The generator now has three units, and the 64 seeded
   calibrations and the 30 offset samples all run (cal and offset benches,
   64 and 30 samples).

Trim span against stage 1's transconductance
   At the denser operating point stage 1 drew 3.5 mA, and its transconductance
   rose by a third, so the trim span fell to 7.3 mV. Stage 1 now has 300 tail
   fingers (2.8 mA at tt) and its 185 ohm loads back, which gives 9.7 dB and
   a span of 8.8 to 9.5 mV over the corners on the drawn chain (dac bench).

Rectifier, input network and low-pass
-------------------------------------

Standing rectifier output
   The narrow drains sat 120 mV above the wide drains, so drain-induced
   current raised the narrow current by 19 percent and left 4 mV of output per
   rectifier with no signal. A longer channel only brought this to 11 percent.
   The wide PMOS diode now runs at a quarter of the current density, which
   leaves 1.2 mV at tt.

Rectifier input capacitance
   With 0.4 um units the rectifier input was 3.9 fF, 20 percent of stage 6's
   input. The units are now 0.2 um wide, for 2.1 fF.

Rectifier scale set on the wrong waveform
   The sine-averaged output at 600 mV is only 88 percent of the output for a
   450 mV limited waveform, which is what a saturated stage delivers. Setting
   the scale on the sine would have put the slope near 9 mV/dB. The filter
   resistor is set so that a 450 mV limited waveform gives 80 mV.

Short switch width
   A single 80 um PMOS finger measured 147 ohm against 39 ohm with eight
   fingers, and a 40 um switch left 0.4 mV of injected charge on inp that
   decays with its 77 ns time constant. The switch is 10 um (310 ohm) with
   5 um dummies. Closed, it passes about 94 percent of a 900 MHz carrier to
   the chain input, not the 17 percent that the plan assumed.

Step of the rectifier bench
   The rectifier bench ran its fifteen 200 ns transients at a 25 ps maximum
   step and took 316 s a corner, 21 CPU-minutes of every CI run for one row.
   It now uses the 0.05 ns step of every other RF transient, which halved its
   time. rect0_frac_at_m7dbm moved from 0.2304 to 0.2288 at tt and from
   0.2425 to 0.2411 at ss_cold, and the full output by 0.7 and 0.8 percent
   (``signoff sim`` of rect at tt and ss_cold). The bench also stopped
   sweeping eleven more amplitudes and two more trapezoids that no row read,
   and keeps the standing output, the -7 dBm point, the full output and one
   limited trapezoid. The model bench tabulates the rectifier's whole
   transfer at every corner, in its own stage's waveform.

Standing output under mismatch
   The zero-signal cancellation rests on the narrow 0.2/0.13 um devices,
   whose threshold sigma is about 24 mV. The rect_standing bench places seven
   rectifiers at zero input beside seven with the kit's mismatch turned off
   (mm_ok = 0 through pld_rect's mismatch parameter), both into the output
   filter. Over 16 samples at tt the summed standing output was 8.3 to
   35.0 mV against a nominal of 8.6 to 9.4 mV, 26.1 mV off at worst, and
   13 samples were more than 2 mV off. A Monte Carlo of 60 to 120 rectifiers
   in one operating point put 3.2 mV of the 3.2 mV sigma a rectifier on its
   input pairs, 0.3 mV on the cancelling mirror and less on the rest. The
   error is the narrow device's transconductance times its threshold
   difference to the wide one, and it fades as each stage limits, so no
   cancellation or replica can remove it. Three changes were run:

   * Larger units. 0.2/0.3 um units brought the sigma for seven to 4.7 mV
     but raised the input to 3.9 fF a side, and 1.5/1.5 um units reached
     1.2 mV at 78 fF. Meeting 2 mV over 16 samples needs about 0.8 mV, over
     100 fF a side, against the 2.6 fF that the chain's bandwidth allows.
   * Units of equal capacitance, 0.15/0.22 um (2.56 fF). They lowered gm/Id,
     so the 450 mV limited waveform no longer switched the pairs and the
     limited output fell from 84.4 to 80.7 mV. With a 1.9 um output diode the
     limited output came back, and the worst sample fell only from 26.1 to
     22.1 mV, while the -7 dBm output fell from 16.6 to 14.2 mV.
   * Narrow gates on vcm with a longer narrow device. The reverse
     short-channel effect lowered its threshold, broke the 10:1 split and
     raised the nominal standing output to 100 to 150 mV a rectifier.

   A longer cancelling mirror raised the nominal standing output through
   drain-induced error and only touched a tenth of the spread. The cell is
   unchanged. On the final chain and bias (``make test``, commit b32f089)
   the 16 samples lie 2.9 to 27.0 mV from their nominal values, the worst
   at sample 10. The project row rect_standing_offset (2 mV over 16
   samples at tt) stays unmet and listed in ``signoff/pending`` with its
   best figure.

Calibration
-----------

Latch offset
   The StrongARM latch had an offset sigma of 8.7 mV over 12 seeds, because the
   input pair, with its gates near vdd, ran at high overdrive and passed the
   latch pair's spread to the input almost one to one. The tail is now weak
   (1/0.5 um), the latch devices are 0.5 um long and the pair is 8/0.5 um,
   which gives 3.4 mV, about 3.4 uV behind the chain's 60 dB.

Glitches on q
   Both latch outputs sag to about 0.5 V before they split, so mid-threshold
   inverters tripped on both. Low-threshold inverters now drive a NOR
   set-reset latch, which also loads both latch outputs equally whatever q
   holds.

Unknown controller outputs at start
   A reset that is low from time zero gives the flops no edge, so the RTL's
   outputs stayed unknown until the first clock and drove the bridges to
   their undefined level. The outputs are gated by rst_n.

Unknown latch clock at start
   Once the latch clock was gated by the synchronised reset, the controller
   testbench found clkc unknown at 25 ns. With reset low from time zero the
   synchroniser flops see no edge before the first rising clock, so they are
   unknown until then. The latch clock is gated by rst_n as well.

Coarse time steps and small latch inputs
   ngspice decided sub-millivolt latch inputs wrongly with 0.1 to 1 ns maximum
   steps in the comparator bench. The comparator's own benches use 0.05 ns.
   In the whole detector the chain's 60 dB puts the latch input far above that
   range, except where a decision lands within about 0.3 uV of the threshold
   at the chain input.

Error lines missed in the calibration log
   The calibration bench scanned ngspice's log with a pattern that used
   ``\b`` for a word boundary, which Tcl reads as a backspace, so lines that
   begin with "Error" were not taken as failures. The pattern now uses
   ``\y``. No earlier run's log held such a line.

Reset released as the supply ramp ends at ss_hot
   To shorten the RF runs, reset was released at 100 ns, as the supply ramp
   ends, instead of 1.1 us (``signoff sim`` of detect at the four corners and
   of cal with a -40 dBm carrier at tt and ss_hot, ``--at t_release=100n``).
   At tt the calibration still ended on code 64 with 2.5 uV, but at ss_hot
   it ended on code 68 with a residual of 0.49 mV, because the bias has not
   settled by the MSB decision. The runs cost as much as before, since the
   time before release is cheap. Nothing was changed: the datasheet keeps
   its minimum of 1 us from the supply to reset release, and cal_ramp_offset
   stays a tt row.

Cost of the carrier runs
   The two carrier runs kept the supply ramp and the 1.1 us release of the
   nominal run, all at the 0.05 ns step that 900 MHz needs, and took about
   9 CPU-minutes each. They now start from the operating point at full
   supply and release reset at 50 ns, as the seeded runs do, and take about
   4 minutes. The result did not move: code 64 with 1.97 uV at tt and
   0.35 uV at ss_hot, against 1.97 and 0.34 uV before (``signoff sim`` of cal
   with ``--at carrier_dbm=-40 --at t_ramp=0 --at t_release=50n``).

Trim span read through a fixed gain
   The dac bench loaded the DAC with ideal sinks and divided by 3.16, which
   left out the output conductance of stage 1's pair and bleeders (its load
   is about 0.78 of the rppd), and it quoted an LSB of 155 uV. A DAC step is
   divided by stage 1's transconductance, and the input sweep of the new
   dac bench, which finds the input that zeroes stage 6 at codes 0, 63, 64,
   65 and 127 on the real chain, gave a span of 7.6 to 8.2 mV on the first
   drawn chain. The unit is now 0.75/8 um and the reference six units for
   10 uA, a 1.67 uA unit. The span rows dac_span_low and dac_span_high hold
   8 mV each way at every corner.

Unit sources out of saturation at ss_hot
   With 25 percent more current in the 0.5/8 um units, every unit source at
   ss_hot came out of saturation (bit 1 31 mV under V_DSAT at code 0) and
   the carry step error rose from 8 to 18.5 uV. The 0.75/8 um units and
   doubled bit 1 and bit 2 switches leave at least 46 mV, and the carry
   error is 3.3 uV or less.

Width draw of a bit written with m
   The kit draws an instance's width and length errors once, whatever its m,
   so a bit written as one instance gave all its units one common error. In
   20 samples at tt the carry step had a sigma of 100 uV (0.8 LSB) with one
   instance a bit, and 17 uV with every unit an instance of its own. Bits 4
   to 6 are now groups of eight units, each group an instance and a drawn
   unit of its own, which keeps the chain at 193 devices.

Calibration loop bench with stage 1's old loads
   The sar_loop bench, which stands stage 1 in for the calibration loop
   without the chain, still had the 155 ohm loads and 1.3 mA of an earlier
   stage 1 in a comment that called them pld_lim_in's. Its loads are now
   185 ohm (l = 6.85 um, as in pld_lim_in) with 0.93 mA, the side current
   less the bleed, and the bench still ends on code 39 of 39 expected at tt
   (the bench run by hand with the kit's tt models).

Trim reach at the crossings of the ranges
   With a 10 uA reference the dac bench met 8 mV each way at the four
   corners of the specification (8.78 mV at ss_hot the least), but at the
   crossing of ss MOS with bcs resistors it reached only 7.98 mV above
   mid-code, and 8.52 mV at ff, 85 C and 1.08 V (``make crossings``). The
   reach is the trim current over stage 1's transconductance, and the gain
   servo raises that transconductance where the load resistors are low. The
   DAC reference is now 10.6 uA, which gives 8.43 mV at ss_bcs, 9.00 mV at
   ff_hot_low and 9.54 mV at tt (``signoff sim`` of the dac bench at those
   corners); the calibration bench at the MSB carry sinks 0.89 uA, half of
   the larger unit, and still ends on code 64 with 39 uV.

Whole detector
--------------

Slope above its typical window
   The first whole-detector run gave 8.39 mV/dB at tt against 7.8 to
   8.2 mV/dB. The rectifiers were scaled for 80 mV from a 450 mV limited
   waveform, but each stage has only about 9.5 dB of gain at 900 MHz, so the
   slope, V_DCL over the stage gain in dB, came out high. The rsil sense
   resistor of the rectifier servo went from 2.5 to 2.62 kohm, which lowers the
   rectifier unit to 9.54 uA. The detect bench then gave 8.06 mV/dB at tt and
   7.61 to 8.50 mV/dB over the four corners.

Slope low after the chain changes
   With the converged 0.05 ns step and the stronger neutralisation, each
   stage keeps more of its gain at 900 MHz, and the detect bench gave
   7.45 mV/dB at tt against 7.8 to 8.2 mV/dB. The rsil sense resistor of
   the rectifier servo went from 2.62 to 2.44 kohm, which gave 7.92 mV/dB on
   the schematic, and the extracted chain then read 7.88 mV/dB. It is now
   2.39 kohm, about 1.5 percent lower again.

Time reversal in the controller's co-simulation
   A calibration with a 900 MHz carrier stopped with "time reversal in Icarus
   Shim VPI". d_cosim cannot abandon a time step. With a 10 ps output delay,
   an output that followed an input in the same analog step made it cut the
   step back to a time that Icarus had already passed. The output delay is
   now 1 ns, longer than any time step of the whole-detector benches, so an
   output is always queued ahead and no step is cut.

Latch clocked during reset
   The controller ran the latch clock during reset too, so the latch fired
   every cycle for the microsecond before release and cost time steps. The
   latch clock now runs only from the synchronised release until DONE.

Carrier during calibration
   With a -40 dBm carrier at 900 MHz during calibration and a 0.05 ns maximum
   step, the first cut ended on code 62 at tt (0.257 mV against the 0.25 mV
   limit of the project row), and the drawn chain with the first-cut input
   network on code 63 (0.126 mV). The closed switch passes about 94 percent of
   the carrier to the chain (see Short switch width). An NMOS shunt now
   grounds rfin while SHORT is asserted, where source and termination leave 25
   to 29 ohm. It is 300 um wide, 2.1 ohm at tt and 2.9 ohm at ss_hot, and the
   input_net bench puts the carrier at the chain input 22.7 dB below its level
   while detecting at tt and 21.2 dB below at ss_hot (cal_carrier_left_db).
   With the drawn chain the carrier run ends on code 64, with residuals of
   2.0 uV at tt and 0.3 uV at ss_hot (signoff sim of the cal bench).

RFIN shunt while detecting
   Off, the shunt adds about 190 fF at rfin. In input_net, S11 at 900 MHz went
   from -22.8 to -20.1 dB at tt and from -14.0 to -13.6 dB at ff_cold, the
   worst corner, and the input gain fell by 0.02 to 0.05 dB. The shunt
   conducts once its drain swings about 0.4 V below ground. At -7 dBm the two
   half waves at rfin differ by at most 0.013 dB at any corner. At +5 dBm the
   negative peak is clipped from -560 to -473 mV at tt, 1.4 dB below the
   positive peak, and by up to 1.75 dB at ss_hot, so sweep points above -7 dBm
   include this clipping. With rfin held low while the switch opens, the
   release step left on inp after three INN time constants went from -7.6 to
   +14.0 uV at tt. Three shunt drive strengths left the same step, so it comes
   from the switch and not from the shunt's charge, and the nominal residual
   did not move (3.56 uV with and without the shunt on the drawn chain at tt).

Run time of the seeded calibration runs
   A seeded cal run starts from the operating point at full supply, releases
   reset at 50 ns, 25 ns before a rising clock edge as the nominal run does,
   and stops at the first check, every 10 ns from 140 ns after the tone
   starts, that has seen both zero crossings of the stage 6 output. The
   nominal, carrier and ramp runs keep the supply ramp and stop the same way.
   A plain deck cannot tell a seeded run from a nominal one, so the cal bench
   is a Tcl command bench that reads the seed from its environment and writes
   its own deck. Two seeds run both ways gave the same codes and residuals
   within 2 nV. Run side by side at tt on the schematic chain, a seeded run
   took 54.6 s of CPU against 77.6 s, a nominal run 68.4 s against 68.4 s, and
   the carrier run 339 s against 753 s with the 0.05 ns step both times. The
   64 seeded runs on the drawn chain took 57 CPU-minutes, with a worst
   residual of 0.121 mV (ss_cold sample 7).

Control lines of the calibration bench
   The first command-bench deck wrote its save list over two lines, and
   ngspice ran the second line as a command, so the stop check found no
   vectors. The bench's log check caught it, and the list is now one line.
   A ``>`` in a control ``let`` is taken as output redirection, so the bench
   compares with ``gt``. The figure script now prints nothing until every
   figure is found, and checks the tone's peak of at least 0.5 mV rather than
   a 1 mV swing, because a run can stop half a tone period in.

Run time of the clocked benches
   The first calibration run took 7 minutes at tt, because a 50 ps print step
   also capped ngspice's largest time step and forced 49,000 steps for 2.2 us.
   The print step is now 0.5 ns for calibration and 0.2 ns for detection, and
   the step control refines where the circuit moves. The calibration result at
   tt was the same (code 64, residual under 0.1 uV).

Level names taken from the ramp
   The first detect run printed out_m27p5026_mv, because the figure script
   named each RF level after its first sample, which lay on the 1 ns ramp into
   the level. The level was then read at the end of its plateau, rounded to
   0.01 dB, and a unit test covers a sample on the ramp.

Level names taken from the ramp out
   With the 0.05 ns step, a sample 1 ps into the ramp out of the -40 dBm level
   still lay within the plateau's 0.01 dB tolerance, and the detect bench
   printed out_m39p99_mv. The level is now read at the middle of its plateau,
   and a second unit test covers a sample on the ramp out.

Nominal residual read as a unit error
   The first full sign-off run failed cal_ramp_offset because a nominal
   residual of 0.0008 mV looked to ``signoff`` like a figure printed without
   its milli prefix. A run with no mismatch has almost no offset to trim, so
   the figure is true. The cal and cal_carry benches now list
   residual_offset_abs_mv under as_printed.

Cost of the detect runs
   The detect bench kept the supply ramp and released reset 1 us after it,
   all at the 0.05 ns step that 900 MHz needs. It now starts from the
   operating point at full supply and releases reset at 50 ns, as the seeded
   calibration runs do, and the supply ramp with the 1 us release stays in
   the nominal calibration runs at every corner. At tt one run took 13.1
   CPU-minutes before and 10.6 after, with the same code (64), slope
   (7.983 mV/dB) and a step error of 0.0826 against 0.0830 dB (``signoff sim``
   of detect, each run alone on one core). At the four corners from the
   operating point the codes were all 64 and the slopes 7.983, 8.079, 7.311
   and 7.567 mV/dB, against 7.983, 8.079, 7.311 and 7.566 in the last CI run
   with the ramp. CI had reached 203 core-minutes, over its budget of 200.

Layout of the limiting chain
----------------------------

Gate via too close to the drain via
   On single-finger devices (0.3 to 0.6 um wide, and the 0.5/8 um DAC units)
   the generator's gate via on Metal2 came 0.125 to 0.15 um from the drain via
   (rule M2.b). The drain via now sits at the bottom of its column, and the
   small switches and inverters take their gate on Metal1 with no gate via.

Narrow drain contact
   The 0.3 um drain contact held less Metal1 than the minimum area (M1.d). A
   Metal1 pad is added on it.

Capacitors placed in the wrong units
   Some of the generators' cells carry no magscale line and count in 0.01 um,
   which put the MIM capacitors in the wrong place (M5.b). The script now reads
   the scale of each cell.

DAC reference shorted to ground
   A spare cell at a row end tied its dummy gate to the idac spine, and spare
   cells inside a row left parts of the gate chain floating. The gates of a
   row are now tied at both ends to the first and last real cell, and the
   script stops if any part of a row's gate chain reaches neither end.

Drain join of an odd finger count
   Stage 5 has seven fingers a unit, and its drain join started from a source
   column. The join now runs from drain column to drain column.

Coupling between opposite outputs
   With spines of opposite polarity side by side, each stage's input coupled
   to its inverted output (27.7 fF from inp to o1n, about 8 fF in the later
   stages), and the extracted chain reached only 1.12 GHz at tt. Each half of
   a pair now takes its gate from one side and sends its drain to the other,
   so each side carries only p or only n nets, and the chain reaches 1.49 GHz.

Floating resistor body
   The merged netlist left each rppd body as a node of its own with only a
   capacitance to ground, and the operating point failed with a singular
   matrix. The merge splits the body capacitance between the two ends.

Block benches without their subcircuits
   Once pld_chain became the listed cell, the crossings run stopped the dac,
   sar_loop and input_net benches with "unknown subckt", because they place
   the DAC or stage 1 on their own and the children of a listed cell no
   longer reach a bench. Each now includes the schematic it places.

Merged netlist written with ng
   The merge used to write each drawn unit as one device with ng fingers,
   which carries 1/ng of the drawn fringe capacitance (see Fringe
   capacitance lost with the finger count). It now writes one finger's
   device with m equal to the finger count and each finger's share of the
   junctions, and it fails on a unit whose fingers differ in width. The
   review of the first drawn chain found 0.886 GHz at tt in this form,
   within 1 percent of signoff's own per-finger extraction of that layout.

Second drawing of the chain
   The chain is drawn again from one short Magic file a block
   (``layout/pld_lim.tcl``, ``pld_lim_in.tcl``, ``pld_dac.tcl`` and
   ``pld_chain.tcl``, with primitives in ``draw.tcl``), with terminal
   positions from the generators' finger pitch. Stage 1 and 2 pairs are AB
   over BA with dummies, each stage's loads sit side by side between dummy
   resistors, the tail is split into two halves beside the rows so that
   vtail and bleed reach both sides equally, and the DAC's cascodes sit in a
   band inside stage 1 on the o1 lines. Wiring capacitance on o2 to o5 fell
   from about 55 fF a side to 24 to 33 fF, and on o1 from 138 to 53 fF, of
   which 22 fF on o2 and 35 fF on o1 are the generators' own cells (poly
   heads, contact stripes and gate straps, 0.1 to 0.2 fF a finger).
   ``make layout`` prints each pair's two sides and their imbalance, at most
   0.7 percent.

Failures while drawing
   * Contacts without vias. A short contact under a full-height via left the
     via without Metal1 around it (2348 V1.c errors). Via coverage now
     follows contact coverage, and a 0.3 um Metal1 pad meets the minimum
     area at 20 percent coverage. The 20 percent coverage on the pair,
     neutralising, bleeder, tail and cascode fingers took 2.4 fF off stage
     2's output, with contact resistance that the capacitance-only
     extraction does not see.
   * Neutralising devices stopped the merge. A unit with drain and source on
     one net gave "fingers join 1 channel nets". The merge keeps such a unit
     as a device with each finger's junction split between its two
     terminals.
   * Stages overlapped. A tail half took its top from a variable that the
     same procedure reused, so stage 2 was drawn over stage 1's top tail row
     and shorted vtail to vss. The top is now taken first, and each stage
     keeps 0.8 um to the next.
   * Unequal tail halves. The second half was sized after the first had
     raised the stage's top, which gave four rows on one side and five on
     the other. The height is now fixed before either half is drawn.
   * DAC gates floating. The idac bus ended short of the idac lines, and a
     row with spare cells at both ends left gates that reached neither end.
     The bus now reaches the lines, runs cross spare cells on Metal2 and both
     row ends tie out. The layout fault ``tests/faults/dac_idac_bus.patch``
     is this slip.
   * DAC runs collided. Vertical runs from the inverters and switches met in
     the trim-bus band (M3.b, V3.b), and with a wider DAC the inverter vss
     tie crossed the axis and shorted vdd to vss. The inverters and the
     switch-to-array runs now use Metal5, and the ties start from a fixed
     array edge.
   * A landing via 0.09 um from the n line in stage 6 (M3.b), and Metal1
     slivers where the dummies' end stripes met the gate strap (M1.a).

Neutralising devices in signoff's flat extraction
   Magic's flat extraction gives a neutralising device, whose drain and
   source share a net, the area of that whole net on one finger and as = 0
   on the others (71 of 72 in stage 2), and the kit's model reads as = 0 as
   "compute the area", which adds 0.49 um2 of source and drain to each of
   those fingers. On o2p that is about 102 um2 of junction against the
   40.5 um2 drawn. chain_ac on each netlist of the drawn chain:

   .. list-table::
      :header-rows: 1

      * - Netlist
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - signoff's own extraction (``signoff run signoff/pld_chain.toml``)
        - 1.29 GHz
        - 1.15 GHz
        - 1.12 GHz
        - 1.42 GHz
      * - the same, with the devices whose drain and source share a net given
          their drain's area and perimeter on both
        - 1.67 GHz
        - 1.53 GHz
        - 1.47 GHz
        - 1.78 GHz
      * - merged netlist of ``make layout`` (the whole-detector benches)
        - 1.64 GHz
        - 1.51 GHz
        - 1.44 GHz
        - 1.75 GHz
      * - merged netlist with pre_layout=1 (the kit's own overlap estimate)
        - 1.42 GHz
        - 1.31 GHz
        - 1.25 GHz
        - 1.49 GHz
      * - schematic (``--schematic``)
        - 1.68 GHz
        - 1.56 GHz
        - 1.48 GHz
        - 1.76 GHz

   With only those areas set right, signoff's own netlist agrees with the
   merged netlist within 1.8 percent at every corner. The pre_layout=1 row is
   the conservative bound: it keeps the model's full overlap and contact
   capacitance although the extraction already holds part of it, and it was
   made by setting pre_layout=1 on every device of the merged netlist. A
   neutralising device with its source on its gate, which Magic extracts
   correctly, needs twice the fingers and puts their source junctions on the
   stage input, and it cost the chain 14 percent on the schematic, so the
   devices stay as drawn. The drawn chain's own row stands in
   ``signoff/pending`` with a reason that starts with "tool:", and the same
   locked row holds on the merged netlist in the whole-detector
   configuration.

Slow operating point of the flat extraction
   In the first full run the drawn chain's own configuration took 19 minutes,
   17 of them in one operating point of the flat netlist at tt, where gmin
   stepping crawled. With ``gminsteps=20`` in that configuration's
   ``[spice]`` options the operating point takes 35 s and the four corners
   84 s, with the same figures.

Loads on a stage output
   Stage 3 at ss_hot, one side, with each device's capacitance read in a
   1 GHz AC run at its operating voltages (0.835 V on inputs and outputs,
   0.194 V on the tail) and the wiring from the merged extraction. Shares are
   of stage 3's own pair gate capacitance (40 fingers, 89 fF), with Miller
   factors at the stage's DC gain of 3.0.

   .. list-table::
      :header-rows: 1

      * - Load on o3p
        - fF
        - Share of own C_gg
      * - stage 4's pair (32 fingers, C_gs plus C_gd times 1 + A)
        - 154
        - 1.72
      * - stage 4's neutralising devices (48 fingers, coupling times 1 - A)
        - -164
        - -1.83
      * - own pair drains (C_db plus C_gd times 1 + 1/A)
        - 58
        - 0.64
      * - own neutralising devices (60 fingers, coupling times 1 - 1/A, and
          their junctions)
        - 102
        - 1.14
      * - bleeders (20 fingers)
        - 31
        - 0.35
      * - wiring (extraction, including the generators' own cells)
        - 29
        - 0.32
      * - rectifier input and load resistor
        - 4
        - 0.05
      * - Total
        - 214
        - 2.39

   The next stage's neutralising devices cancel its whole Miller load and a
   little more at DC gain. At the stage's -3 dB frequency, where the gain is
   lower, they cancel less, which gives the 1 to 1.5 dB of peaking. The
   largest loads left are the stage's own neutralising devices and pair
   drains.

Power sweep
-----------

Time step of the RF runs
   The first cut ran its RF transients with a 0.2 ns maximum step (detect)
   and 0.5 ns (the carrier calibration), and the gear method damped a small
   signal in every stage. Design review DR-14 found VOUT at -57.5 dBm at
   30.5 mV with 0.2 ns against 57.0 mV with 0.05 ns, a 1 dB range that looked
   like 44 dB at ss_hot, and -37.5 dBm reading 0.24 dB low. Every RF transient
   (detect, the carrier calibration and the sweep) now uses 0.05 ns. The
   sweep bench at tt on the first-cut cells, run again with 0.025 ns
   (``signoff sim ... sweep --corner tt --at part=0`` and ``part=7``, with
   ``max_step=0.025n`` for the finer runs), moved VOUT by less than 0.2 dB at
   the lowest and the highest level:

   .. list-table::
      :header-rows: 1

      * - Level
        - 0.05 ns
        - 0.025 ns
        - Change
      * - -65 dBm
        - 19.78 mV
        - 19.99 mV
        - 0.026 dB
      * - -62.5 dBm
        - 28.10 mV
        - 28.49 mV
        - 0.048 dB
      * - -60 dBm
        - 40.58 mV
        - 41.20 mV
        - 0.077 dB
      * - -57.5 dBm
        - 57.08 mV
        - 57.89 mV
        - 0.100 dB
      * - +5 dBm
        - 534.27 mV
        - 535.03 mV
        - 0.094 dB

   The change is taken over the slope of that sweep (8.05 mV/dB). With the
   RFIN shunt in, +5 dBm moved by 0.092 dB. The first cut's carrier residual
   read 0.257 mV (code 62) with 0.05 ns as it had with 0.5 ns, so that miss
   was not numerical.


Sweep results
   ``make sweep`` steps a 900 MHz tone from 50 ohm through -65 to +5 dBm in
   2.5 dB steps with the trim held at code 64, fits a line from -40 to
   -15 dBm and reports the widest span around it within 1 dB. The runs are
   noiseless and have no residual offset, so the bottom of each span is the
   chain's gain alone. The first four rows are ``make sweep`` on the extracted
   chain as it now stands (commit b32f089, 25.9 minutes and 130 core-minutes
   on 8 cores). The rows below them are kept from earlier designs: the
   previous drawn chain, whose merged netlist was written with ng and so
   carried too little fringe capacitance, its schematic, and the first cut's
   schematic, all with the RFIN shunt in.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Corner
        - Slope
        - 1 dB low end
        - 1 dB high end
        - Span
      * - Extracted chain
        - tt
        - 7.86 mV/dB
        - -55.8 dBm
        - +1.2 dBm
        - 57.0 dB
      * - Extracted chain
        - ss_hot
        - 8.25 mV/dB
        - -58.6 dBm
        - -2.1 dBm
        - 56.6 dB
      * - Extracted chain
        - ss_cold
        - 7.32 mV/dB
        - -59.8 dBm
        - -0.8 dBm
        - 58.9 dB
      * - Extracted chain
        - ff_cold
        - 7.29 mV/dB
        - -53.0 dBm
        - +4.1 dBm
        - 57.1 dB
      * - Previous drawn chain, written with ng
        - tt
        - 7.92 mV/dB
        - -63.4 dBm
        - +3.2 dBm
        - 66.5 dB
      * - Previous drawn chain, written with ng
        - ss_hot
        - 8.08 mV/dB
        - -65 dBm or lower
        - +0.2 dBm
        - 65.2 dB or more
      * - Previous drawn chain, written with ng
        - ss_cold
        - 7.30 mV/dB
        - -65 dBm or lower
        - +1.5 dBm
        - 66.5 dB or more
      * - Previous drawn chain, written with ng
        - ff_cold
        - 7.46 mV/dB
        - -59.8 dBm
        - +5 dBm or higher
        - 64.8 dB or more
      * - Previous schematic
        - tt
        - 8.02 mV/dB
        - -63.1 dBm
        - +2.7 dBm
        - 65.7 dB
      * - Previous schematic
        - ss_hot
        - 8.19 mV/dB
        - -65 dBm or lower
        - -0.6 dBm
        - 64.5 dB or more
      * - First-cut schematic
        - tt
        - 8.05 mV/dB
        - -60.1 dBm
        - +0.1 dBm
        - 60.2 dB
      * - First-cut schematic
        - ss_hot
        - 8.46 mV/dB
        - -62.6 dBm
        - -3.6 dBm
        - 59.1 dB

   The chain as it stands holds 1 dB from -53 dBm to -2.1 dBm or beyond at
   every corner, 6 dB below the specification's -47 dBm and 4.9 dB above its
   -7 dBm. Inside -47.5 to -7.5 dBm the largest error is 0.30 dB (ff_cold,
   -47.5 dBm), and inside the fit's -40 to -15 dBm it is 0.105 dB (ff_cold,
   -27.5 dBm). Its low ends lie 5 to 8 dB or more above those of the previous drawn
   chain, and the sweep was not run on the redesigned schematic, so the
   share of that due to the faithful device form and the share due to the
   redesign are not separated here. The top points include the RFIN
   shunt's clipping of the negative half wave above -7 dBm (see RFIN shunt
   while detecting). A corner took 5.4 to 8.5 minutes of wall time on
   8 cores.

Each figure printed twice
   ``meas`` prints its own line in volts, which the sign-off read as a second
   value under the millivolt name. The sweep now measures into a volt name
   and prints the millivolt figure on its own.

Analysis time read from the wall clock
   ngspice's ``rusage time`` in this build measures the wall clock, so a run
   sharing its core read 16.3 s of analysis against 6.7 s of CPU time. The
   sweep script runs each corner's ``signoff sim`` under GNU time and prints
   its wall time and core-minutes, as ``make test`` does for each
   configuration.

Stale value after a failed measure
   A failed ``meas`` left the last level's value in place, and the next
   level would have been printed with it. The sweep clears the value before
   each measure, so a failure prints an empty figure and voids the run.

Crossings of the ranges
-----------------------

Each block's shortest bench ran once at the crossings of the specification's
ranges, from ``signoff/crossings/crossings.toml`` (``make crossings``, outside
CI, on commit b32f089 with its extracted chain; 2.4 minutes and 14.7
core-minutes on 8 cores). The benches that load the whole chain ran on the
extracted chain, while sar_loop and input_net use the schematics of the
DAC and of stages 1 and 2. The crossing corners are ff at 85 C and 1.08 V
(ff_hot_low), ss at -40 C and 1.32 V (ss_cold_high), ff MOS with resistors
and capacitors at wcs (ff_wcs) and ss MOS with them at bcs (ss_bcs), the
last two at 27 C and 1.2 V. Every block worked at every crossing, and every
row that reads these benches was met. An earlier run with a 10 uA DAC
reference missed the trim reach at ss_bcs (see Trim reach at the crossings
of the ranges).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ff_wcs
     - ss_bcs
   * - Chain bandwidth (GHz, chain_ac)
     - 1.72
     - 1.57
     - 1.53
     - 1.75
   * - Gain servo phase margin (deg, stab)
     - 74
     - 60
     - 63
     - 71
   * - Rectifier servo phase margin (deg, stab)
     - 61
     - 58
     - 56
     - 64
   * - Smallest tail margin over V_DSAT (mV, headroom)
     - 127
     - 305
     - 285
     - 154
   * - rect0 share of full output at -7 dBm (rect)
     - 0.22
     - 0.25
     - 0.24
     - 0.24
   * - Noise seen by the latch (uV rms, noise, .noise estimate)
     - 31
     - 25
     - 25
     - 32
   * - S11 at 900 MHz (dB, input_net)
     - -16.5
     - -15.6
     - -17.0
     - -17.0
   * - Carrier left at the chain input while calibrating (dB, input_net)
     - -21.3
     - -23.5
     - -23.1
     - -21.7
   * - Trim reach below and above mid-code (mV, dac)
     - 9.14, 9.00
     - 10.22, 10.05
     - 10.98, 10.81
     - 8.57, 8.43
   * - DAC step error at the MSB carry (uV, dac)
     - 0.3
     - 2.4
     - 0.5
     - 2.0
   * - Calibration loop code for a 25 LSB offset (sar_loop, 39 expected)
     - 39
     - 39
     - 39
     - 39
   * - Latch delay (ns, cmp)
     - 1.36
     - 0.95
     - 1.02
     - 1.32

The ff_hot_low run also shows the RFIN shunt at its weakest while detecting:
at +5 dBm the negative half wave at rfin is 2.4 dB below the positive one
(rfin_symmetry_p5dbm_db), against at most 0.05 dB at -7 dBm at any crossing.


Model
-----

The model bench builds the signal path around the extracted chain (input
network, chain with the trim at code 64, the seven rectifiers each into its
own DC source, the decision filter as stage 6's load) and steps a 900 MHz
tone from -80 to +10 dBm in 3 dB steps after a level with no signal. Each
rectifier's table is then taken with the waveform its own stage really
gives it, against that stage's input amplitude. The figures below come from
``signoff sim`` of the model and agree benches at tt and the corner named.

Cost of the block transient
   Held 16 ns a level, the block transient took 265 s at tt and 371 s at
   ss_hot, over the 4 CPU-minutes a corner allowed for the bench, because
   ss_hot needs up to 52 time points a nanosecond at the top levels. The
   rectifier output mirrors settle with a time constant of 2 to 3 ns after a
   3 dB step, so each level is now held 10 ns and read over its last two
   periods. The block simulations then take 150 s at tt and 206 s at ss_hot,
   the slowest corner. Doubling the hold at tt moved the model's VOUT by at
   most 0.14 dB below -40 dBm, 0.10 dB from -40 to -10 dBm and 0.26 dB at +5
   to +10 dBm, and the slope from 8.108 to 8.056 mV/dB.

Held output level
   The tables are taken with every rectifier output held at one voltage, and
   the output mirror gives 1.1 percent less current at 0.45 V than at 0.3 V.
   Held at 0.3 V, the model read 0.81 dB above ``make sweep`` at -10 dBm. The
   outputs are now held at 0.35 V, the middle of the output range, and agree
   at tt reads 0.03, 0.06 and 0.61 dB at -45, -30 and -10 dBm.

Drift at the top of the range
   At +10 dBm the DC level of INP falls from 0.95 to 0.82 V with a time
   constant of about 30 ns, VTAIL falls 5 mV over 200 ns, and stage 6's
   limited amplitude falls 0.5 dB (a 200 ns run of the block deck at tt). The
   cause is not established. It lies above the -7 dBm top of the range and
   is left as it is.

Tanh law of a stage
   The model's stage law, a_K = limit_K tanh(A_K a_(K-1) / limit_K), departs
   from the measured stage outputs by -0.40 to +0.66 dB at tt, up to
   +0.91 dB at ss_hot and up to +1.17 dB at ss_cold (stage 4). The rectifier
   tables, which carry most of VOUT, are read against the measured amplitude,
   so this shows only where a stage is partly limited.

Model against the transistor sweep
   The model at tt and ss_hot (model bench of ``make test``, commit b32f089)
   was compared with ``make sweep`` on the extracted chain of the same commit
   at the levels both ran, in dB through the transistors' own slope
   (``make plots`` prints this table). The transistor sweep is noiseless and
   its residual offset is that of code 64 in a nominal chain. The model adds
   the chain's input noise (172 uV rms at tt, 173 uV at ss_hot, a .noise
   estimate) and a residual offset of 0.25 mV, the specification's limit, as
   power, which lifts its bottom by design. Above -20 dBm the model reads
   high, by up to 1.2 dB at +5 dBm at tt and 1.6 dB at ss_hot, where the
   sweep's RFIN shunt clips the negative half wave and the drift above
   shows. Both are above the -7 dBm top of the range, and at -10 dBm the
   difference is 0.42 dB at tt and 0.51 dB at ss_hot.

   .. list-table::
      :header-rows: 1

      * - Level (dBm)
        - tt, transistors (mV)
        - tt, model (mV)
        - tt, difference (dB)
        - ss_hot, transistors (mV)
        - ss_hot, model (mV)
        - ss_hot, difference (dB)
      * - -65
        - 16.04
        - 53.52
        - +4.77
        - 22.84
        - 65.10
        - +5.12
      * - -60
        - 31.06
        - 59.88
        - +3.66
        - 45.45
        - 73.61
        - +3.41
      * - -55
        - 60.17
        - 74.79
        - +1.86
        - 80.60
        - 92.21
        - +1.41
      * - -50
        - 94.83
        - 99.45
        - +0.59
        - 118.49
        - 121.60
        - +0.38
      * - -45
        - 133.27
        - 134.06
        - +0.10
        - 159.87
        - 159.27
        - -0.07
      * - -40
        - 171.50
        - 170.67
        - -0.11
        - 200.16
        - 198.57
        - -0.19
      * - -35
        - 211.07
        - 210.57
        - -0.06
        - 241.64
        - 240.74
        - -0.11
      * - -30
        - 249.35
        - 249.69
        - +0.04
        - 282.35
        - 282.46
        - +0.01
      * - -25
        - 289.54
        - 290.13
        - +0.07
        - 323.99
        - 324.69
        - +0.08
      * - -20
        - 328.25
        - 330.33
        - +0.26
        - 365.06
        - 367.39
        - +0.28
      * - -15
        - 368.38
        - 370.42
        - +0.26
        - 406.54
        - 409.43
        - +0.35
      * - -10
        - 406.76
        - 410.03
        - +0.42
        - 447.23
        - 451.46
        - +0.51
      * - -5
        - 445.46
        - 450.15
        - +0.60
        - 485.10
        - 491.93
        - +0.83
      * - 0
        - 480.10
        - 485.75
        - +0.72
        - 518.02
        - 526.75
        - +1.06
      * - +5
        - 506.31
        - 515.73
        - +1.20
        - 538.62
        - 552.00
        - +1.62

   The fitted slopes differ too: 8.001 against 7.864 mV/dB at tt and 8.438
   against 8.252 mV/dB at ss_hot. The model's 1 dB range is -49.2 to +2.6 dBm
   at tt and -50.4 to -0.4 dBm at ss_hot, against the noiseless sweep's -55.7
   to +1.2 dBm and -58.6 to -2.1 dBm. These differences are not mended. The
   model's tables leave out the rectifier output conductance and the shunt's
   clipping, and the agree rows at -45, -30 and -10 dBm bound what they cost
   inside the range.

Calibration controller and model logic
--------------------------------------

String keys in a case statement
   Icarus 13 compared strings in a ``case`` inside an automatic task as
   empty vectors, so every key of the parameter file matched the first item.
   The reader dispatches with if and else.

Reset test missed an ungated output
   The first reset test drove reset through a continuous assignment. Its
   change from unknown to 0 at time zero gave the flip-flops an edge, so a
   controller whose trim was not gated by rst_n passed. Reset is now driven
   from variables set at their declaration, which give no edge, and the
   planted test bug ``tests/cases/sar_ungated_trim.patch`` counts two unknown
   outputs.

Reset released against the wrong edge
   The first constraints took rst_n's input delay from the rising edge and
   the output delays from the falling edge, so rst_n to SHORT failed by
   10.7 ns at the slow corner. Reset is released on a falling clock edge in
   every bench and no output changes at release, so rst_n now counts from
   the falling edge, with its hold and removal checks false.

Routing stalled beside the power ring
   clk was placed on Metal3 at the right edge, beside the via stack where
   the rails meet the power ring, and detailed routing needed 20 iterations
   (2 min 46 s of a 4 min 22 s flow). Pins are now kept to the top and bottom
   edges, and routing clears in 3 iterations. The whole flow with timing and
   the kit DRC takes about 2 minutes on 2 cores.

Density rules of the kit DRC
   The kit's minimal DRC deck reported 15 errors on the routed controller,
   all of them global density rules, because a 106 um macro holds no fill.
   ``flow/run.tcl`` runs the deck with its density rules off and counts 0.
   Density is left to the fill of the chip that places the macro.

Crash in a fanout count
   ``sta::max_fanout_violation_count`` stopped OpenROAD with signal 11 in a
   fresh session. The script counts the violated lines of
   ``report_check_types`` instead.

Controller name in the header
   ``signoff`` writes ``--at controller=gates`` into the deck header as
   ``.param controller=gates``, which ngspice rejects as an undefined name.
   The calibration bench simulates a copy of the header without that line.

Transistor-level controller
   pld_top with the routed controller as 93 kit cells (874 transistors) took
   374 s of ngspice for one calibration at tt, against 72 s with the same
   netlist in Icarus, about five times as much. It stays a make target
   (``make top``).

Reset-test rows without a figure in the pld_top run
   ``make top`` names the settings of the rows that have their own, so that
   every row of the cal bench shares its one run. The two rows of the Icarus
   reset test on the routed controller found no figure there, since only
   the gate-level run printed them, and the target ended in an error after
   a good calibration. The pld_top run now runs the same reset test on the
   routed netlist that it converts into kit cells.

Runs and plots
--------------

Figures that move between runs of the same circuits
   Three runs of ``.ci/run`` on the same circuits (commits b32f089, 1683178
   and the next, which changes only documents) gave the same figures to two
   or three significant digits, but not to the last printed one: the step
   error at ff_cold read 0.155, 0.152 and 0.154 dB, the slope at ff_cold
   7.334, 7.335 and 7.334 mV/dB, and the seeded residual offsets moved in
   the sixth digit. Every deck runs ngspice on one thread with fixed seeds,
   and the cause is not established. The README and the datasheet quote
   the run of commit 1683178 and name it.

gnuplot missing after its install
   ``make plots`` installs gnuplot-nox when gnuplot is missing and then
   asks again, but Tcl's ``auto_execok`` keeps its first answer, so the
   script reported gnuplot still missing on a machine where the install had
   just worked. The script now clears that cache (``auto_reset``) before it
   asks again.
