PukLogDetect datasheet
======================

PukLogDetect is a 900 MHz RF power detector macro for IHP SG13G2. It turns
the available power of a 50 ohm source into a DC voltage that rises by 8 mV
for each dB, and it trims its own input offset each time its reset is
released. You place it in the carrier-leakage calibration loop of a
direct-conversion transmitter, where it reads the leakage tone at the
transmitter output and your loop steers the baseband DC offsets until VOUT is
at its lowest. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C.

The detector uses successive detection. Six DC-coupled limiting stages of
about 10 dB each feed seven full-wave rectifiers, one on the chain input and
one on each stage output. Their currents sum into an rsil and cap_cmim
low-pass near 10 MHz. As the input rises by one stage gain, one more stage
limits and its rectifier adds a fixed step to VOUT, so VOUT follows the
logarithm of the input power.

.. code-block:: text

    RFIN ─┬─ 50R rsil                                                          VOUT
          ├─ NMOS to VSS while SHORT                                             ▲
          └─||─ INP ─┬─[lim_in]─o1─[lim]─o2─[lim]─o3─[lim]─o4─[lim]─o5─[lim]─o6─┬─[cmp]→ CMP
     INN ─||─ VSS    │     ▲                                                    │
     VCM ─rppd─INP,INN   [dac]←TRIM, HALF                                       │
     SHORT ─ PMOS INP↔INN                                                       │
                  [rect0] [rect1]  [rect2]  [rect3]  [rect4]  [rect5]  [rect6]──┘
                     └──────────── currents summed ─────────────┘→ [lpf] → VOUT
     IBIAS → [bias] → VTAIL (gain servo), VRECT (rectifier servo), IDAC, VCM
     CLK, RST_N → [sar] → TRIM[6:0], HALF, SHORT, CLKC, DONE ← CMP

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - One supply for the analog blocks and the logic
   * - RFIN
     - input
     - -47 to -7 dBm from 50 ohm
     - RF input, terminated on chip by 50 ohm and AC-coupled
   * - VOUT
     - output
     - 0 to 0.7 V
     - Log output, about 8 mV/dB, drives up to 1 pF
   * - IBIAS
     - input
     - 20 uA into the pin
     - Reference current from the chip's bias generator
   * - CLK
     - input
     - 20 MHz, rail to rail
     - Calibration clock
   * - RST_N
     - input
     - rail to rail
     - Active low. A calibration runs at each release.
   * - DONE
     - output
     - rail to rail
     - High once the trim is held and the detector is ready

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference current at IBIAS
     - 20 uA
   * - Calibration clock
     - 20 MHz
   * - Reset release after the supply is up
     - at least 1 us
   * - Input power while detecting
     - -47 to -7 dBm is the specified log range
   * - Largest input
     - +5 dBm
   * - Carrier at RFIN while calibrating
     - at most -40 dBm at 900 MHz
   * - Load on VOUT
     - at most 1 pF

The largest input is the top of the transistor power sweep. Above -7 dBm the
negative half wave at RFIN swings far enough below ground that the RFIN
shunt conducts (at +5 dBm it clips that peak by 1.2 dB at tt and 1.5 dB at
ss_hot, input_net bench of the run named under Results), and no input above
+5 dBm has been simulated.

While SHORT is asserted an NMOS grounds RFIN, so a carrier at the input
reaches the chain at least 21 dB lower (21.1 dB at ss_hot, the least of the
four corners, input_net bench of the run named under Results). A carrier of up to -40 dBm then moves
the residual offset by a few microvolts. Stronger carriers were not
simulated, and you should hold the transmitter quiet while RST_N is released.

Calibration
-----------

Hold RST_N low while the supply and IBIAS come up, and release it at least
1 us later. In reset the controller asserts SHORT and HALF, holds the trim at
code 64 (zero trim) and keeps DONE low. After release it runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rising CLK edges after release
     - Action
   * - 1 and 2
     - Two flip-flops synchronise the release
   * - 3 to 5
     - Three cycles let the input network and the bias settle
   * - 6 to 12
     - One trial bit a cycle, MSB first. The bit is set on a rising edge, the
       latch fires on the falling edge 25 ns later, and the decision is taken
       at the next rising edge.
   * - 13
     - SHORT and HALF are released, DONE rises and the latch clock stops

DONE therefore rises on the 13th rising edge, 600 to 650 ns after the
release with a 20 MHz clock, depending on where in the clock period the
release falls. The benches release reset 25 ns before a rising edge and read
0.626 us. The half-LSB cell, on during the search, makes the search round to
the nearest code. Pulling RST_N low at any time restarts the sequence. The
trim holds its code until the next reset, so the offset is not tracked while
you detect.

Keep the minimum of 1 us from the supply to the release. A release as a
100 ns supply ramp ends has been run at tt only (0.6 uV, cal bench with
t_release = 100n); on an earlier design the same early release ended 4 LSB
off at ss_hot because the bias had not settled by the MSB decision, and it
has not been run at the other corners on this one.

Releasing the short switch leaves a step across the chain input, which
decays with the INN time constant of 15 ns at tt and 18 ns at
ss_hot (input_net bench of the run named under Results). Allow 100 ns after DONE, five of those time constants, before you read
VOUT at the bottom of its range.

Results
-------

Every figure below comes from one run of ``.ci/run`` on a fresh clone of
commit 1683178 (``make test``, which ran ``signoff run`` on both
configurations, 16.9 minutes and 106.6 core-minutes on 8 cores), unless its
row names another run. Later commits change only documents. The Run column names
the bench and corner of ``signoff/puklogdetect.toml``. The Source column
says what was simulated. "Extracted" means the whole detector in ngspice with
the drawn limiting chain as its extracted netlist (one device for each drawn
unit, with Magic's wiring capacitance) and every other block as hand-written
SPICE with estimated wire loads. "Model" means the real-number model in
Icarus, with the block parameters that the same bench simulated at that
corner on the extracted chain. Corners are those of the specification: tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C). Every row is met except two, which stand in
``signoff/pending``: the drawn chain's own bandwidth row on signoff's
extraction (see Layout) and the rectifiers' standing output under mismatch
(see Detection). The two plots are drawn by
``scripts/plots.tcl`` (``make plots``) from that run, the transistor sweep
(``make sweep``) and one dac bench run at tt.

Detection
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 12 16

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Log slope, -40 to -15 dBm, typical
     - 7.8 to 8.2 mV/dB
     - 7.91 mV/dB
     - extracted
     - detect, tt
   * - Log slope at every corner
     - 6.56 to 9.36 mV/dB
     - 7.34 mV/dB at ff_cold to 8.28 mV/dB at ss_hot
     - extracted
     - detect, four corners
   * - Step error of the middle of three levels
     - at most 1 dB
     - 0.06 dB at tt, 0.15 dB at ff_cold, the largest
     - extracted
     - detect, four corners
   * - Dynamic range within 1 dB
     - at least 40 dB
     - 50.0 dB at ss_hot, the lowest (51.9 dB at tt, 50.5 dB at ss_cold,
       52.5 dB at ff_cold)
     - model
     - model, four corners
   * - Low end of the range
     - at most -47 dBm
     - -47.6 dBm at ff_cold, the highest (-49.2 dBm at tt)
     - model
     - model, four corners
   * - High end of the range
     - at least -7 dBm
     - -0.4 dBm at ss_hot, the lowest (+2.6 dBm at tt)
     - model
     - model, four corners
   * - Dynamic range, stretch goal
     - 45 dB
     - 50.0 dB at ss_hot
     - model
     - model, four corners
   * - Model slope, typical
     - 7.8 to 8.2 mV/dB
     - 8.00 mV/dB
     - model
     - model, tt
   * - Model against transistors at -30 dBm
     - at most 1 dB
     - 0.06 dB
     - model and extracted
     - agree, tt
   * - Model against transistors at -45 and -10 dBm
     - at most 1 dB
     - 0.10 dB and 0.44 dB
     - model and extracted
     - agree, tt
   * - Supply current
     - at most 18 mA
     - 15.2 mA at tt (14.9 mA at ss_hot, 11.6 mA at ss_cold, 15.1 mA at
       ff_cold)
     - extracted
     - detect, tt (the other corners from the same bench)
   * - Chain bandwidth
     - at least 1.2 GHz
     - 1.64 GHz at tt, 1.44 GHz at ss_cold, the lowest; with the kit's
       overlap estimate on top (pre_layout=1, a conservative bound, see
       Layout) 1.42 GHz at tt and 1.25 GHz at ss_cold
     - extracted, merged
     - chain_ac, four corners
   * - S11 at 900 MHz
     - at most -10 dB
     - -18.1 dB at tt, -13.2 dB at ff_cold, the highest
     - schematic
     - input_net, four corners
   * - rect0 output at -7 dBm, share of its full output
     - at most 0.40
     - 0.23 at tt, 0.25 at ss_cold, the highest
     - schematic
     - rect, four corners
   * - Summed standing output of the seven rectifiers at zero input, against
       the same sample without mismatch, 16 samples
     - at most 2 mV
     - 27.0 mV at sample 10 (2.9 mV the least): not met
     - schematic
     - rect_standing, tt

The standing output row is not met. Each rectifier cancels its zero-signal
output between a narrow and a wide device, and the threshold mismatch of
the narrow 0.2/0.13 um devices leaves a standing output that differs from
part to part and fades stage by stage as the stages limit. The worst
sample's 27.0 mV is 3.4 dB at 8 mV/dB at the bottom of the range, and it
falls away toward the top, so it bends the log law by up to that much. The
calibration does not remove it, since it trims the chain's offset, not the
rectifiers'. Larger
devices would meet the row only at about 100 fF of input a side, where the
chain's bandwidth allows 2.6 fF (three attempts, design notes, Standing
output under mismatch). The range rows above are judged on the model
without rectifier mismatch.

The range is judged on the model because it carries what a transient does
not see: the chain's input noise (172 uV rms at the chain input at tt and
173 uV at ss_hot, a .noise estimate of the model bench) and a residual
offset of 0.25 mV, the largest that the calibration rows allow. Both are
added to the signal as power, and they set the bottom of the range. The
noiseless transistor sweep (``make sweep`` on the extracted chain of commit
b32f089, trim held at code 64) stays within 1 dB of its line from -55.8 to
+1.2 dBm at tt, and from -53.0 dBm or lower to -2.1 dBm or higher at every
corner; inside -47.5 to -7.5 dBm its largest error is 0.30 dB (ff_cold,
-47.5 dBm). Against that sweep the model reads 0.26 dB high at -15 dBm and
0.42 dB high at -10 dBm at tt (0.36 and 0.51 dB at ss_hot), and more above
-7 dBm, where the RFIN shunt clips the input (1.2 dB at +5 dBm at tt).

.. image:: model_transfer.png
   :alt: VOUT and log error against input power, model at four corners and transistors at tt and ss_hot

The upper plot shows VOUT and the lower plot the log error, each curve
against its own line fitted from -40 to -15 dBm. The lines are the model at
the four corners (model bench of the run above). The points are the
transistor sweep at tt and ss_hot (``make sweep`` on the extracted chain).

Calibration
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 12 16

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Residual offset, 16 mismatch seeds at each corner
     - at most 0.25 mV
     - 0.116 mV, ff_cold sample 7, the largest of 64
     - extracted
     - cal, four corners
   * - Residual offset, nominal
     - at most 0.25 mV
     - 0.6 uV at tt, 3.1 uV at ss_cold, the largest, code 64 at every corner
     - extracted
     - cal, four corners
   * - Calibration time, reset release to DONE
     - at most 1 us
     - 0.626 us at every corner
     - extracted
     - cal, four corners
   * - Untrimmed offset sigma, 30 seeds
     - at most 2 mV
     - 1.48 mV
     - extracted
     - offset, tt
   * - Trim reach below and above mid-code, the input that zeroes stage 6
       at code 64 less that at code 0, and at code 127 less that at code 64
     - at least 8 mV each way
     - 9.43 and 9.28 mV at ss_hot, the lowest (9.70 and 9.54 mV at tt)
     - extracted
     - dac, four corners
   * - Trim step (LSB), the sum of both reaches over 127 codes
     - none set
     - 151 uV at tt (147 uV at ss_hot to 157 uV at ff_cold)
     - extracted
     - dac, four corners
   * - Residual offset with a -40 dBm carrier
     - at most 0.25 mV
     - 2.8 uV at tt and 0.4 uV at ss_hot, code 64
     - extracted
     - cal with carrier_dbm = -40 from the operating point, tt and ss_hot
   * - Residual offset and time, reset released as the supply ramp ends
     - 0.25 mV, 1 us
     - 0.6 uV, 0.626 us
     - extracted
     - cal with t_release = 100n, tt
   * - Residual offset and code at the MSB carry
     - 0.25 mV, code 63 or 64
     - 0.039 mV, code 64
     - extracted
     - cal_carry, tt
   * - Noise seen by the latch while calibrating
     - at most 50 uV
     - 28.5 uV at tt, 33.9 uV at ss_hot, the highest
     - extracted, .noise estimate
     - noise, four corners
   * - Residual offset and time with the routed controller
     - 0.25 mV, 1 us
     - 0.6 uV, code 64, 0.626 us
     - extracted, routed netlist in Icarus
     - cal with controller = gates, tt
   * - Residual offset and time of pld_top
     - none set
     - 0.6 uV, code 64, DONE after 0.626 us
     - extracted, routed controller in kit cells
     - ``make top``, tt, one run outside CI on the circuits of commit
       b32f089

.. image:: calibration.png
   :alt: Trim code, DONE and residual offset against time through one calibration

The plot follows one calibration of mismatch sample 1 at tt (cal bench of
the run above), whose chain has an untrimmed offset of about 0.9 mV and
ends at code 58. The
residual is the bench's measured final residual moved by the trim applied
at each moment, with the half-LSB cell on until DONE, and one LSB is
151.5 uV (dac bench at tt, ``make plots``).

Bias loops and headroom
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 12 16

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Gain servo phase margin
     - at least 45 deg
     - 67 deg at tt, 58 deg at ss_cold, the lowest
     - extracted
     - stab, four corners
   * - Rectifier servo phase margin
     - at least 45 deg
     - 60 deg at tt, 58 deg at ss_cold, the lowest
     - extracted
     - stab, four corners
   * - Smallest tail margin over V_DSAT
     - at least 50 mV
     - 213 mV at tt, 52 mV at ss_hot, the lowest
     - extracted
     - headroom, four corners

Calibration controller
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 12 16

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Failed checks of the calibration bench around the model
     - 0
     - 0
     - RTL and model
     - logic
   * - Unknown outputs after reset
     - 0
     - 0 (RTL), 0 (routed netlist)
     - RTL, routed netlist
     - logic, and cal with controller = gates
   * - Routing and DRC violations
     - 0
     - 0
     - routed layout
     - flow
   * - Setup slack at the slow corner, 5 percent derate
     - at least 0 ns
     - 13.38 ns
     - routed layout
     - flow
   * - Hold slack at the fast corner, 5 percent derate
     - at least 0 ns
     - 0.099 ns
     - routed layout
     - flow

The routed controller holds 93 kit cells. Its worst setup path is the clkc
output, and its worst hold path runs between two trim registers.

Layout
~~~~~~

.. image:: pld_chain_layout.png
   :alt: Layout of pld_chain, the whole chain on the left and stage 2 on the right

The limiting chain and its trim DAC are drawn in Magic from the kit's
device generators, one short Magic Tcl file a block, 116.8 um by 267.4 um,
with the DAC at the bottom and stage 6 at the top; the picture shows stage 2
large on the right. The stage 1 and stage 2 input pairs are common-centroid
in both axes with dummies, the loads of every stage sit side by side between
dummy resistors, and the tail and bleed spines reach both sides. The drawn
chain passes the kit's KLayout DRC and LVS (``signoff run
signoff/pld_chain.toml``). ``make layout`` extracts it into 193 devices, one
for each drawn unit written as one finger with m fingers, and 2.39 pF of
wiring, and prints the wiring capacitance of each side of every pair:

.. list-table::
   :header-rows: 1

   * - Pair
     - Each side
     - Imbalance
   * - inp/inn
     - 26.0 fF
     - 0.2 percent
   * - o1p/o1n
     - 53.1 and 53.3 fF
     - 0.5 percent
   * - o2p/o2n
     - 33.3 and 33.4 fF
     - 0.3 percent
   * - o3p/o3n
     - 29.0 and 29.1 fF
     - 0.4 percent
   * - o4p/o4n
     - 26.0 and 26.1 fF
     - 0.3 percent
   * - o5p/o5n
     - 24.4 and 24.5 fF
     - 0.3 percent
   * - o6p/o6n
     - 15.7 and 15.8 fF
     - 0.7 percent

The chain bandwidth on each netlist of the drawn chain (chain_ac at four
corners):

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - merged extraction, which the whole-detector benches simulate (run
       above)
     - 1.64 GHz
     - 1.51 GHz
     - 1.44 GHz
     - 1.75 GHz
   * - merged extraction with pre_layout=1, the kit's overlap estimate on top
       of the extracted wiring, a conservative bound (design notes)
     - 1.42 GHz
     - 1.31 GHz
     - 1.25 GHz
     - 1.49 GHz
   * - signoff's own per-finger extraction (run above, pld_chain)
     - 1.29 GHz
     - 1.15 GHz
     - 1.12 GHz
     - 1.42 GHz

The locked row asks for 1.2 GHz. signoff's own extraction misses it at
ss_hot and ss_cold because Magic's flat extraction gives each neutralising
device, whose drain and source share a net, that net's whole junction on one
finger and zero on the others, and the kit's model computes an area for each
zero, about 2.5 times the drawn junction on every stage output. With only
those areas set to the drawn ones it agrees with the merged extraction
within 1.8 percent. The drawn chain's own row is therefore listed in
``signoff/pending`` as a fault of the tool, and the whole-detector row on
the merged extraction is the one that the figures above rest on.
