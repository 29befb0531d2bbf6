# PukLogDetect

PukLogDetect is a 900 MHz RF power detector macro for IHP SG13G2. It turns the power of a 50 ohm source into a DC voltage that rises by 8 mV for each dB, and it calibrates its own offset at start-up. It is meant for the carrier-leakage calibration loop of a direct-conversion transmitter and runs from 1.08 to 1.32 V over -40 to 85 C.

The detector uses successive detection. Six DC-coupled limiting stages of 10 dB each feed seven full-wave rectifiers, whose currents sum into an rsil and cap_cmim low-pass near 10 MHz. At each reset release a SAR controller trims the chain's input offset through a 7-bit current DAC on stage 1, reading stage 6 with a StrongARM latch while a PMOS switch shorts the input and an NMOS grounds RFIN, so that a carrier at the input does not move the trim.

```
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
```

The limiting chain (pld_chain: stage 1, stages 2 to 6 and the trim DAC) is drawn in Magic from the kit's device generators and passes the kit's KLayout DRC and LVS. Every whole-detector bench simulates its extracted netlist, which keeps one device for each drawn unit (182 devices) with Magic's wiring capacitance (3.39 pF). The other blocks are still schematics.

A picture of the drawn chain, with the DAC at the bottom and stage 6 at the top, is in `doc/pld_chain_layout.png`. The SAR controller goes through the stock OpenROAD flow on the kit's sg13g2_stdcell library, and pld_top puts the routed controller, as kit standard cells, beside the analog core.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the pins, the operating conditions and the calibration sequence, and gives every result with the run that made it.

## Results

These figures come from one run of `.ci/run` on a fresh clone (`make test`, which ran `signoff run` on both configurations, of commit 70ff1f1, in 24.4 minutes and 158 core-minutes on 8 cores). The Netlist column says whether the limiting chain was the extracted layout or the schematic, or whether the figure comes from the real-number model. The other blocks are hand-written SPICE with estimated wire loads, and the SAR controller runs as RTL through d_cosim unless the row says otherwise. Each row names the bench and corner of `signoff/puklogdetect.toml` that made it.

| Figure | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Step error of the middle level | at most 1 dB | 0.08 dB | extracted | detect, tt |
| Log slope, -40 to -15 dBm | 7.8 to 8.2 mV/dB | 7.98 mV/dB | extracted | detect, tt |
| Supply current | at most 18 mA | 10.2 mA | extracted | detect, tt |
| Calibration time | at most 1 us | 0.626 us at every corner | extracted | cal, four corners |
| Residual offset, nominal | at most 0.25 mV | 3.6 uV (code 64) | extracted | cal, tt |
| Residual offset, worst of 16 seeds at four corners | at most 0.25 mV | 0.121 mV | extracted | cal, ss_cold sample 7 |
| Residual offset after a -40 dBm carrier | at most 0.25 mV | 2.0 uV (0.4 uV at ss_hot), code 64 | extracted | cal with carrier_dbm = -40 from the operating point, tt and ss_hot |
| Residual offset, reset released at the end of the supply ramp | at most 0.25 mV | 3.8 uV, done in 0.626 us | extracted | cal with t_release = 100n, tt |
| Residual offset at the MSB carry | at most 0.25 mV | 0.067 mV (code 63) | extracted | cal_carry, tt |
| Untrimmed offset sigma | at most 2 mV | 1.66 mV | extracted | offset, tt, 30 seeds |
| Chain bandwidth | at least 1.2 GHz | 1.49 GHz (1.40 GHz at ss_cold, the lowest corner) | extracted | chain_ac, four corners |
| Chain bandwidth before drawing | at least 1.38 GHz | 1.60 GHz (1.42 GHz at ff_cold) | schematic | chain_ac, four corners, `signoff sim` |
| Smallest tail margin over V_DSAT | at least 50 mV | 217 mV (63 mV at ss_hot) | extracted | headroom, four corners |
| Gain servo phase margin | at least 45 deg | 73 deg (70 deg at ss_cold) | extracted | stab, four corners |
| Rectifier servo phase margin | at least 45 deg | 63 deg (61 deg at ff_cold) | extracted | stab, four corners |
| S11 at 900 MHz | at most -10 dB | -20.1 dB (-13.6 dB at ff_cold) | schematic stage 1 | input_net, four corners |
| rect0 output at -7 dBm, share of full | at most 0.40 | 0.23 (0.24 at ss_cold) | schematic | rect, four corners |
| Noise seen by the latch while calibrating | at most 50 uV | 27.5 uV (32.6 uV at ss_hot), .noise estimate | extracted | noise, four corners |
| Dynamic range within 1 dB | at least 40 dB (stretch 45 dB) | 54.4 dB at ss_hot, the lowest (56.1 dB at tt) | model | model, four corners |
| Low end of the range | at most -47 dBm | -49.7 dBm at ff_cold, the highest (-50.8 dBm at tt) | model | model, four corners |
| High end of the range | at least -7 dBm | +2.6 dBm at ss_hot, the lowest (+5.3 dBm at tt) | model | model, four corners |
| Model slope | 7.8 to 8.2 mV/dB | 8.11 mV/dB | model | model, tt |
| Model against transistors at -30 dBm | at most 1 dB | 0.06 dB | model and extracted | agree, tt |
| Model against transistors at -45 and -10 dBm | at most 1 dB | 0.03 dB and 0.61 dB | model and extracted | agree, tt |
| Calibration bench around the model | 0 failed checks | 0 of 206 | RTL and model | logic |
| Unknown outputs after reset | 0 | 0 on the RTL, 0 on the routed netlist | RTL, routed netlist | logic; cal with controller = gates, tt |
| Calibration with the routed controller | 0.25 mV, 1 us | 3.6 uV (code 64), 0.626 us | extracted, routed netlist in Icarus | cal with controller = gates, tt |
| Routing and DRC violations of the controller | 0 | 0 | routed layout | flow |
| Setup slack at the slow corner, 5% derate | at least 0 ns | 13.38 ns | routed layout | flow |
| Hold slack at the fast corner, 5% derate | at least 0 ns | 0.099 ns | routed layout | flow |

The detect bench at the other corners of the specification, on the extracted chain. It starts from the operating point and releases reset at 50 ns, while the nominal calibration runs keep the supply ramp and the 1 us release at every corner.

| Corner | Step error | Slope | Supply current |
|---|---|---|---|
| ss_hot (1.08 V, 85 C) | 0.07 dB | 8.08 mV/dB | 9.5 mA |
| ss_cold (1.08 V, -40 C) | 0.02 dB | 7.31 mV/dB | 7.6 mA |
| ff_cold (1.32 V, -40 C) | 0.03 dB | 7.57 mV/dB | 10.6 mA |

The transistor power sweep (`make sweep`, outside CI) steps 900 MHz from -65 to +5 dBm with the trim held at code 64 and fits a line from -40 to -15 dBm. These noiseless runs show the extracted chain within 1 dB of that line from -63.4 to +3.2 dBm at tt and over at least 64.8 dB at every corner. `doc/design_notes.rst` has the table for both netlists and for the first cut. The dynamic-range rows of the specification are judged on the model, which adds the chain's input noise (a .noise estimate) and a residual offset of 0.25 mV to the signal as power, so its range starts near -51 dBm. The design notes compare the model with this sweep level by level.

pld_top, with the routed controller as 93 kit cells (874 transistors), calibrated at tt in one transistor-level run (`make top`, outside CI) to code 64 with 3.6 uV in 0.626 us.

Every row of the specification is met. `signoff/pending` lists whatever is not met or not built, with its reason, and `make test` prints it.

## Commands

    make detect    # the whole detector at typical: calibration, then three RF levels
    make test      # unit tests, then signoff run on every configuration, then signoff/pending

`make detect` prints the calibration time and code and the output at -40, -27.5 and -15 dBm. `make test` is what `.ci/run` calls. It prints the wall time and core-minutes of each configuration.

Longer runs stay outside CI:

    make layout      # draw pld_chain into build/layout, extract it and print its device count
    make layout_png  # redraw doc/pld_chain_layout.png from that GDS
    make sweep       # transistor power sweep and log fit at the four corners
    make crossings   # each block's shortest bench at the crossings of the ranges
    make top         # one transistor-level calibration of pld_top at typical
    make plots       # redraw the datasheet plots from the last make test and make sweep

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`), together with ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Yosys, Tcl 8.6 and the IHP SG13G2 kit under `PDK_ROOT`. `make plots` also needs gnuplot, which it installs from Debian's gnuplot-nox package when it is missing. `signoff run signoff/puklogdetect.toml` runs every bench at the four corners of the specification (tt, ss_hot, ss_cold, ff_cold) and the mismatch samples, and holds each figure to the locked limits. `signoff run signoff/pld_chain.toml` checks the drawn chain on its own: DRC, LVS, extraction and its bandwidth. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. In the run above both configurations ended in `SIGNOFF PASS`. puklogdetect also reruns three planted faults (a rectifier-servo capacitor drawn too small, a filter resistor 11 percent short, and a SAR controller that sets its next trial bit two places below the decided bit instead of one), and each must make its row fail.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file |
| layout/ | the Magic script that draws pld_chain, its extraction, and the KLayout steps for the resistor marker and the picture |
| rtl/ | the SAR controller, the real-number model, their testbenches and the wrapper of the routed controller |
| benches/ | ngspice decks, the calibration command bench and their shared fixtures |
| scripts/ | Tcl measurement code, the model's block measurements, the log fit, the sweep, the merge of extracted fingers, the netlist conversion of the routed controller and the plots |
| flow/ | the OpenROAD flow configuration, constraints and run script of the SAR controller |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the crossings configuration |
| tests/ | unit tests, tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes and the plots |
