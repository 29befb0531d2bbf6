Design review
=============

The plan was reviewed before any design work, against the specification and
the locked limits only. Each finding below came with a failing case worked
through the plan, and each was fixed in the architecture before the circuits
were drawn up. No limit was eased. The first cut was reviewed in the same way,
from its netlists, its waveforms and a transistor power sweep, which gave
DR-14 to DR-23. The drawn chain, the model and the logic were reviewed from
their netlists, layout and code, which gave DR-24 to DR-35. DR-28 to DR-31,
DR-34 and DR-35 concern the input network, the model, the agree bench and
the flow; they are not fixed yet, no run covers them yet, and each stands
open in ``signoff/pending``.

The figures of the failing cases are the review's own calculations on the
plan, not simulations. The last column names the test or run that covers the
finding. Rows, benches
and project rows are those of ``signoff/puklogdetect.toml``. Where that run is
not yet met, or not yet built, it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A plain binary search stops anywhere within one LSB. At ss_hot the
       residual budget summed to 0.31 to 0.34 mV against 0.25 mV, and the MSB
       carry sits at zero offset, where most seeds land.
     - Serious
     - A half-LSB cell is on during the search and off at DONE, so the search
       rounds to the nearest code. Weights come from one unit array and the
       span is +/-10 mV at typical.
     - Row residual_offset (cal bench, 16 seeds at four corners). Project row
       cal_carry_offset, a calibration whose offset sits at the MSB carry. The
       rounding cases of the SAR testbench (``rtl/pld_sar_tb.sv``).
   * - DR-2
     - The planned 40 to 53 um stage 1 pair gave an offset sigma of 2.1 to
       2.4 mV, and a pair drawn as one instance a side adds about 3 mV from the
       per-instance length and width draw.
     - Serious
     - Stage 1 uses at least eight unit devices a side with W L of at least
       14 um2 a side, runs at 3.2 mA, and drives a wider stage 2.
     - Row untrimmed_offset (offset bench, 30 seeds at tt), and row
       residual_offset.
   * - DR-3
     - With the plan's load inventory (2.3 to 2.6 times C_gg a stage) the chain
       reached 0.9 to 1.05 GHz at ss_hot.
     - Serious
     - Widths taper by 0.75 a stage, C_gd is neutralised, a rectifier input is
       at most 15 percent of the smallest stage input, and chain_ac runs at
       ss_hot with wire loads before layout.
     - Row chain_bandwidth (chain_ac bench at every corner, schematic now and
       extracted once the chain is drawn).
   * - DR-4
     - Scaling zero crossings of an AC-coupled tone by its nominal amplitude
       over-read the residual by 1.4 to 2.2 times, and the short switch's charge
       decays into the window with the INN time constant.
     - Serious
     - The residual is the mean of v(INP) - v(INN) at a rising and a falling
       zero crossing of the stage 6 output, taken five INN time constants after
       DONE. INN has its own small bias resistor and the switch has half-size
       dummies.
     - Unit tests residual-positive and residual-negative
       (``tests/measure.test``) on a known 0.2 mV offset of either sign, and the
       cal bench.
   * - DR-5
     - With rect0 near saturation at -5 dBm, the 1 dB span ended at -8.5 dBm
       (-9.5 dBm at ss_hot), missing -7 dBm.
     - Serious
     - The rectifier scale keeps rect0 at most 40 percent of its full output at
       -7 dBm at ss_hot, while a limited stage still saturates its rectifier.
     - Figure rect0_frac_at_m7dbm of the rect bench, run with ``signoff sim``
       because no row reads it. Row dynamic_range_high on the model.
   * - DR-6
     - The step error and the offset are signed and i(VDD) is negative, so a
       failing design could pass a lone max.
     - Serious
     - The step error is an absolute value (step_error_abs_db), idd_ma is the
       mean of -i(VDD), and untrimmed_mv stays signed so that its sigma is true.
     - Unit tests log-step-low-middle, detect-figures, detect-step-error and
       sweep-offset-signed (``tests/measure.test``).
   * - DR-7
     - Through the short switch and the decoupling, 17 percent of the RF
       voltage reaches the chain while calibrating. Above about -33 dBm the trim
       moves by more than 0.05 mV.
     - Serious
     - The datasheet limits RFIN to -40 dBm while calibrating.
     - Project row cal_carrier_offset (a -40 dBm carrier during calibration).
   * - DR-8
     - The MSB decision came 150 ns after reset release, with the input common
       mode still 65 mV low.
     - Minor
     - Three settle cycles precede the MSB (DONE at 650 ns), and reset is
       released at least 1 us after the supply is good.
     - Project rows cal_ramp_offset and cal_ramp_time (reset released at the
       end of the supply ramp). DONE on the thirteenth cycle in the SAR
       testbench.
   * - DR-9
     - rsil's temperature coefficient and spread put the low-pass corner at
       6.8 MHz at ss_hot and 16 MHz at ff_cold.
     - Minor
     - The corner budget is 6.5 to 17 MHz, and each detect level is held for
       six time constants of 24 ns.
     - Row detect_corners (detect bench at every corner).
   * - DR-10
     - A typical slope of 8.8 mV/dB would let a corner at 6.6 mV/dB pass a fixed
       window.
     - Minor
     - The typical slope is held to 7.8 to 8.2 mV/dB and every corner to 6.56
       to 9.36 mV/dB.
     - Rows log_slope_typical and log_slope.
   * - DR-11
     - The decision filter loads stage 6 at RF.
     - Minor
     - Its resistor is at least ten times the stage load.
     - Row chain_bandwidth, whose bench carries pld_cmp on stage 6.
   * - DR-12
     - The run-cost estimate was low. A clocked run takes about 10,000 steps a
       microsecond.
     - Minor
     - The mismatch run has 16 samples, and planted circuit faults aim at short
       rows.
     - The CI time that ``.ci/run`` prints.
   * - DR-13
     - The headroom text had ss_cold as the tight case.
     - Minor
     - At ss_cold the servo settles near 12 to 14 uA/um with about 0.19 V left
       for the tail. ss_hot at 1.08 V, with 0.13 V, is the tighter case.
     - Row detect_corners, project row tail_headroom, and the run at the
       crossings of the ranges recorded in the design notes.
   * - DR-14
     - A 0.2 ns maximum step let the gear method damp a small signal in every
       stage. VOUT at -57.5 dBm was 30.5 mV with 0.2 ns against 57.0 mV with
       0.05 ns, and the 1 dB range looked like 44 dB at ss_hot.
     - Serious
     - Every RF transient (detect, the carrier calibration, the sweep) uses a
       maximum step of at most 0.05 ns, and halving it must move VOUT by less
       than 0.2 dB.
     - The step check in the design notes (Time step of the RF runs), the
       detect bench at every corner, and ``make sweep``. The model, which
       carries the input noise and a 0.25 mV residual offset, judges the
       range rows at every corner.
   * - DR-15
     - The chain reached 1.28 GHz at ss_cold against 1.2 GHz before any drawn
       wiring, and the tail headroom at ss_hot was not watched.
     - Serious
     - At least 1.38 GHz on the schematic at every corner before drawing, and
       a project row on each tail's V_DS minus V_DSAT of at least 50 mV.
     - Row chain_bandwidth on the extracted chain (``signoff/pld_chain.toml``
       and ``signoff/puklogdetect.toml``), and project row tail_headroom
       (headroom bench). The schematic figures are in the design notes.
   * - DR-16
     - The 310 ohm short switch passes 94 percent of a carrier from INP to
       INN, and -40 dBm moved the trim by one or two codes in every mismatch
       seed.
     - Serious
     - An NMOS grounds RFIN while SHORT is asserted, where the impedance is
       25 ohm.
     - Project row cal_carrier_offset at tt and ss_hot, and the carrier left
       at the chain input that the input_net bench prints
       (cal_carrier_left_db, 21 dB or more below its level while detecting).
   * - DR-17
     - Magic extracts one device per finger, about 1,950 for the chain, which
       makes every step about six times dearer, and merging all parallel
       fingers leaves one mismatch draw a side.
     - Serious
     - The simulated netlist keeps one device for each drawn unit, with
       Magic's wiring capacitance, through signoff's ``extracted`` key.
     - ``make layout``, which prints the device count, and row
       untrimmed_offset and residual_offset on the extracted chain.
   * - DR-18
     - The simulations of the first cut summed to about 161 core-minutes, and
       the converged step and the new rows would take a 2-core machine past
       120 minutes.
     - Serious
     - A budget of 200 core-minutes for the whole of CI. The seeded
       calibration runs start from an operating point and stop once both zero
       crossings are read, and cal_carrier_offset runs at tt and ss_hot only.
     - The minutes and core-minutes that ``make test`` prints for each
       configuration and ``.ci/run`` prints for the whole run.
   * - DR-19
     - A sine-averaged rectifier table gives 12 percent less than a rectifier
       fed by a limited stage, 3.6 dB over three limited rectifiers at
       -30 dBm.
     - Serious
     - Each rectifier is tabulated while driven by its own stage at 900 MHz,
       and the model is compared at -45 and -10 dBm as well as -30 dBm.
     - The model bench, whose block transient drives each rectifier by its
       own stage, and the agree bench at -45, -30 and -10 dBm (rows
       model_agreement, agree_low and agree_high).
   * - DR-20
     - The routed controller's ports come in another order than the RTL's,
       so d_cosim would connect the latch to rst_n.
     - Serious
     - The routed netlist is compiled under a wrapper with the RTL's port
       order, connected by name, and the reset test runs on that build.
     - The gate-level calibration at tt, whose reset test runs on the same
       build (rows cal_gates_offset, cal_gates_time, cal_gates_unknown and
       cal_gates_reset_failures).
   * - DR-21
     - A planted rectifier-ratio fault cuts every rectifier's swing by about
       19 percent, which the range rows ignore and agree cancels.
     - Minor
     - Plant a slip that a model row catches, and add a model slope row at tt.
     - The planted fault ``tests/faults/lpf_filter_length.patch``, a filter
       resistor 11 percent short, which the project row model_slope catches
       (7.23 mV/dB against at least 7.8).
   * - DR-22
     - clkc is a clock-to-output path that the flow times only if the SDC
       constrains it.
     - Minor
     - Output delays on every output of pld_sar, clkc included.
     - Rows flow_setup and flow_hold. ``flow/run.tcl`` fails when any output,
       clkc included, has no setup or hold slack.
   * - DR-23
     - With the RFIN switch off, its drain swings 0.56 V below ground at
       +5 dBm and the switch conducts.
     - Minor
     - The sweep keeps its top points with the switch in, and the datasheet
       states the maximum input.
     - ``make sweep`` up to +5 dBm, and the figures rfin_symmetry_m7dbm_db
       and rfin_symmetry_p5dbm_db of the input_net bench. The datasheet gives
       +5 dBm as the largest input.
   * - DR-24
     - The kit's lv model divides the outer fringe capacitance by ng, so the
       merged netlist, one ng-finger device a drawn unit, carried 1/ng of the
       drawn fringe. The chain met 1.2 GHz only on that netlist (1.49 GHz at
       tt); written as one finger with m it gave 0.89 GHz.
     - Serious
     - Every cell and the merged extraction write a unit as one finger with
       m copies and ng=1. The drawn chain's own row is judged on signoff's
       per-finger extraction, and the merged netlist serves the whole
       detector.
     - Row chain_bandwidth in both configurations, the device_form bench
       (gate capacitance of one unit in the three forms), and the merge's
       unit tests. signoff's extraction misreads the neutralising devices'
       junctions, so the drawn chain's own row is listed in
       ``signoff/pending`` (see the design notes).
   * - DR-25
     - On the faithful netlist the chain missed its bandwidth by about
       30 percent at every corner (0.85 to 0.91 GHz).
     - Serious
     - Denser pairs held at the tail headroom by the servo, neutralising
       devices of the pair's own kind at one and a half times its fingers,
       0.13 um bleeders, 5/0.2 um tail fingers, and a gain target that falls
       slightly with temperature.
     - Rows chain_bandwidth, tail_headroom and supply_current at every
       corner, and the project rows dac_span_low and dac_span_high on the
       redesigned stage 1.
   * - DR-26
     - The dac bench divided by a fixed gain of 3.16, and the real span was
       +/-7.7 mV at tt and +/-7.6 mV at ff_cold.
     - Serious
     - The dac bench finds the input that zeroes stage 6 at each code on the
       real chain, the unit is 25 percent larger, and the DAC reference is
       10.6 uA, for 8 mV at the crossings of the ranges too.
     - Project rows dac_span_low and dac_span_high, at least 8 mV each way
       at every corner, and the same rows at the four crossings of
       ``make crossings``.
   * - DR-27
     - The zero-signal cancellation rests on 0.2/0.13 um devices, and the
       summed standing output of the seven rectifiers moved 8 to 35 mV over
       mismatch samples, which bends the log law as the stages limit.
     - Serious
     - None within the 2.6 fF that the chain's bandwidth allows a rectifier
       input. The error is the narrow device's threshold difference to the
       wide one and needs about 100 fF a side to meet 2 mV (three attempts in
       the design notes).
     - Project row rect_standing_offset (16 samples at tt), unmet and listed
       in ``signoff/pending`` with its best figure.
   * - DR-28
     - INP and INN hang from VCM, which follows VDD, through time constants
       of 2.3 MHz and 10.7 MHz, so supply ripple reaches the chain input as
       a differential signal: 0.37 V per volt at 2 MHz at tt, and 1 mV of
       ripple there looks like -58 dBm.
     - Serious
     - Not made yet. Planned: equal time constants on both inputs or a
       filtered VCM, and a supply-rejection row of at least 40 dB from 100
       kHz to 20 MHz at every corner.
     - Not yet covered; open in ``signoff/pending``.
   * - DR-29
     - The model's residual offset is a hand-set 250 uV added as a 900 MHz
       sine of equal power, so the model cannot show the transistors' VOUT
       falling as a small signal is added to a DC offset.
     - Serious
     - Not made yet. Planned: carry the offset as DC through the stage
       laws, state that its value is the specification's limit, and compare
       model and transistors with the trim moved off code 64.
     - Not yet covered; open in ``signoff/pending``.
   * - DR-30
     - The model half of agree carries 250 uV of offset and the chain's
       noise while its transistor half is noiseless at code 64; the floor
       terms add 0.26 dB at -45 dBm, so agree_low is a cancellation.
     - Serious
     - Not made yet. Planned: the model half takes the transistor run's own
       offset and no noise, and agree runs at ss_hot too.
     - Not yet covered; open in ``signoff/pending``.
   * - DR-31
     - The rectifier tables are read after a 10 ns hold, about 1.1 mV (0.14
       dB) below a 30 ns hold.
     - Serious
     - Not made yet. Planned: a longer hold and a recorded check that
       doubling it moves no level by more than 0.2 mV.
     - Not yet covered; open in ``signoff/pending``.
   * - DR-32
     - Stage 1's pair was common-centroid in y only, the later stages' loads
       sat 24 um apart with no dummies, the vtail and bleed spines coupled to
       one side only, and the run to the DAC added 19 fF to each o1 net.
     - Minor
     - Pairs AB over BA with dummies in stages 1 and 2, loads side by side
       between dummy resistors, tail halves and spines on both sides, and the
       DAC cascodes beside stage 1's loads.
     - The wiring table that ``make layout`` prints (each side and the
       imbalance of every pair, at most 0.7 percent), and row
       untrimmed_offset.
   * - DR-33
     - The layout script was a 1,198-line generator library with a reader of
       the generators' files, a row placer and a spine router.
     - Minor
     - One short Magic file a drawn block with its floor plan as a comment
       and terminal positions from the finger pitch.
     - ``make layout``, DRC and LVS in ``signoff run signoff/pld_chain.toml``,
       and the layout fault ``tests/faults/dac_idac_bus.patch``.
   * - DR-34
     - flow/run.tcl prints setup at slow and hold at fast and drops setup
       at fast and hold at slow; its DRC deck is the platform's reduced
       deck with density rules off, which the README and datasheet do not
       state.
     - Minor
     - Not made yet. Planned: print the worse corner of each, name the
       deck, and state the density waiver and its reason.
     - Not yet covered; open in ``signoff/pending``.
   * - DR-35
     - The model's noise comes from the noise bench with the short switch
       closed, which leaves out the INP and INN bias networks (about 25 and
       19 uV rms) and the VCM path.
     - Minor
     - Not made yet. Planned: a detect-mode noise figure with the switch
       open for the model; cal_noise keeps its own.
     - Not yet covered; open in ``signoff/pending``.
