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
shunt conducts (at +5 dBm it clips that peak by 1.4 dB at typical), and no
input above +5 dBm has been simulated.

While SHORT is asserted an NMOS grounds RFIN, so a carrier at the input
reaches the chain at least 21 dB lower. A carrier of up to -40 dBm then moves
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

Keep the minimum of 1 us from the supply to the release. With reset released
as a 100 ns supply ramp ends, the calibration at ss_hot ended 4 LSB off
(0.49 mV), because the bias had not settled by the MSB decision.

Releasing the short switch leaves a step of about 11 mV across the chain
input, which decays with the INN time constant of 15 ns at typical (input_net
bench). Allow 100 ns after DONE, five of those time constants, before you read
VOUT at the bottom of its range.

Results
-------

Every figure below comes from one run of ``make test`` on a fresh clone
(``signoff run`` on both configurations, commit 70ff1f1, 24.4 minutes and 158 core-minutes on 8 cores). The Run column names
the bench and corner of ``signoff/puklogdetect.toml``. The Source column
says what was simulated. "Extracted" means the whole detector in ngspice with
the drawn limiting chain as its extracted netlist (one device for each drawn
unit, with Magic's wiring capacitance) and every other block as hand-written
SPICE with estimated wire loads. "Model" means the real-number model in
Icarus, with the block parameters that the same bench simulated at that
corner on the extracted chain. Corners are those of the specification: tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C). Every row is met. The two plots are drawn by
``scripts/plots.tcl`` (``make plots``) from that run, the transistor sweep
and one dac bench run at tt.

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
     - 7.98 mV/dB
     - extracted
     - detect, tt
   * - Log slope at every corner
     - 6.56 to 9.36 mV/dB
     - 7.31 mV/dB at ss_cold to 8.08 mV/dB at ss_hot
     - extracted
     - detect, four corners
   * - Step error of the middle of three levels
     - at most 1 dB
     - 0.08 dB at tt, the largest
     - extracted
     - detect, four corners
   * - Dynamic range within 1 dB
     - at least 40 dB
     - 54.4 dB at ss_hot, the lowest (56.1 dB at tt, 55.3 dB at ss_cold,
       57.1 dB at ff_cold)
     - model
     - model, four corners
   * - Low end of the range
     - at most -47 dBm
     - -49.7 dBm at ff_cold, the highest (-50.8 dBm at tt)
     - model
     - model, four corners
   * - High end of the range
     - at least -7 dBm
     - +2.6 dBm at ss_hot, the lowest (+5.3 dBm at tt)
     - model
     - model, four corners
   * - Dynamic range, stretch goal
     - 45 dB
     - 54.4 dB at ss_hot
     - model
     - model, four corners
   * - Model slope, typical
     - 7.8 to 8.2 mV/dB
     - 8.11 mV/dB
     - model
     - model, tt
   * - Model against transistors at -30 dBm
     - at most 1 dB
     - 0.06 dB
     - model and extracted
     - agree, tt
   * - Model against transistors at -45 and -10 dBm
     - at most 1 dB
     - 0.03 dB and 0.61 dB
     - model and extracted
     - agree, tt
   * - Supply current
     - at most 18 mA
     - 10.2 mA
     - extracted
     - detect, tt
   * - Chain bandwidth
     - at least 1.2 GHz
     - 1.49 GHz at tt, 1.40 GHz at ss_cold, the lowest
     - extracted
     - chain_ac, four corners
   * - S11 at 900 MHz
     - at most -10 dB
     - -20.1 dB at tt, -13.6 dB at ff_cold, the highest
     - schematic
     - input_net, four corners
   * - rect0 output at -7 dBm, share of its full output
     - at most 0.40
     - 0.23 at tt, 0.24 at ss_cold, the highest
     - schematic
     - rect, four corners

The range is judged on the model because it carries what a transient does
not see: the chain's input noise (104 uV rms at the chain input at tt, a
.noise estimate) and a residual offset of 0.25 mV, the largest that the
calibration rows allow. Both are added to the signal as power, and they set
the bottom of the range. The noiseless transistor sweep (``make sweep``, trim
held at code 64) stays within 1 dB of its line from -63.4 to +3.2 dBm at tt
and over at least 64.8 dB at every corner. Against that sweep the model
reads 0.5 dB high at -15 dBm and 0.7 dB high at -10 dBm at tt (0.7 and
0.9 dB at ss_hot), and more above -7 dBm, where the RFIN shunt clips the
input.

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
     - 0.121 mV, ss_cold sample 7, the largest of 64
     - extracted
     - cal, four corners
   * - Residual offset, nominal
     - at most 0.25 mV
     - 3.6 uV, code 64
     - extracted
     - cal, tt
   * - Calibration time, reset release to DONE
     - at most 1 us
     - 0.626 us at every corner
     - extracted
     - cal, four corners
   * - Untrimmed offset sigma, 30 seeds
     - at most 2 mV
     - 1.66 mV
     - extracted
     - offset, tt
   * - Residual offset with a -40 dBm carrier
     - at most 0.25 mV
     - 2.0 uV at tt and 0.4 uV at ss_hot, code 64
     - extracted
     - cal with carrier_dbm = -40 from the operating point, tt and ss_hot
   * - Residual offset and time, reset released as the supply ramp ends
     - 0.25 mV, 1 us
     - 3.8 uV, 0.626 us
     - extracted
     - cal with t_release = 100n, tt
   * - Residual offset and code at the MSB carry
     - 0.25 mV, code 63 or 64
     - 0.067 mV, code 63
     - extracted
     - cal_carry, tt
   * - Noise seen by the latch while calibrating
     - at most 50 uV
     - 27.5 uV at tt, 32.6 uV at ss_hot, the highest
     - extracted, .noise estimate
     - noise, four corners
   * - Residual offset and time with the routed controller
     - 0.25 mV, 1 us
     - 3.6 uV, code 64, 0.626 us
     - extracted, routed netlist in Icarus
     - cal with controller = gates, tt
   * - Residual offset and time of pld_top
     - none set
     - 3.6 uV, code 64, DONE after 0.626 us
     - extracted, routed controller in kit cells
     - ``make top``, tt, one run outside CI

.. image:: calibration.png
   :alt: Trim code, DONE and residual offset against time through one calibration

The plot follows one calibration of mismatch sample 1 at tt (cal bench of
the run above), whose chain has an untrimmed offset of about 2.3 mV. The
residual is the bench's measured final residual moved by the trim applied
at each moment, with the half-LSB cell on until DONE, and one LSB is
155.4 uV (dac bench at tt).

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
     - 73 deg at tt, 70 deg at ss_cold, the lowest
     - extracted
     - stab, four corners
   * - Rectifier servo phase margin
     - at least 45 deg
     - 63 deg at tt, 61 deg at ff_cold, the lowest
     - extracted
     - stab, four corners
   * - Smallest tail margin over V_DSAT
     - at least 50 mV
     - 217 mV at tt, 63 mV at ss_hot, the lowest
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
     - 0 of 206 checks, 42 offsets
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
   :alt: Layout of pld_chain

The limiting chain and its trim DAC are drawn in Magic from the kit's
device generators, 74.9 um by 604.5 um, with the DAC at the bottom and
stage 6 at the top. The stage 1 and stage 2 input pairs are common-centroid.
The drawn chain passes the kit's KLayout DRC and LVS (``signoff run
signoff/pld_chain.toml``).
