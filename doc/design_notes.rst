Design notes
============

These are the failures met while the first cut was designed, each with its
cause and its fix. Figures come from ngspice runs of the schematic, either
``signoff sim`` on the benches of ``signoff/puklogdetect.toml`` or short decks
of the one block, at tt unless another corner is named.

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
   0.7 dB peak near 1.1 GHz at ss_hot and none at tt or ff_cold.

Bias current over budget
   The bias block drew 1.05 mA at ff_cold. The common-mode replica now has one
   unit and the rectifier mirror is 1:1.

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
   With a -40 dBm carrier at 900 MHz during calibration the trim ended on code
   62 instead of 64, a residual of 0.257 mV at tt against the 0.25 mV limit of
   the project row. The closed switch passes about 94 percent of the carrier to
   the chain (see Short switch width). Which nonlinearity turns that carrier
   into a shift of the decision has not been traced yet. The row stands in the
   pending list until it is.

Run time of the clocked benches
   The first calibration run took 7 minutes at tt, because a 50 ps print step
   also capped ngspice's largest time step and forced 49,000 steps for 2.2 us.
   The print step is now 0.5 ns for calibration and 0.2 ns for detection, and
   the step control refines where the circuit moves. The calibration result at
   tt was the same (code 64, residual under 0.1 uV).

Level names taken from the ramp
   The first detect run printed out_m27p5026_mv, because the figure script
   named each RF level after its first sample, which lay on the 1 ns ramp into
   the level. The level is now read at the end of its plateau, rounded to
   0.01 dB, and a unit test covers a sample on the ramp.

Nominal residual read as a unit error
   The first full sign-off run failed cal_ramp_offset because a nominal
   residual of 0.0008 mV looked to ``signoff`` like a figure printed without
   its milli prefix. A run with no mismatch has almost no offset to trim, so
   the figure is true. The cal and cal_carry benches now list
   residual_offset_abs_mv under as_printed.
