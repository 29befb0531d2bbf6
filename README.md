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

The limiting chain (pld_chain: stage 1, stages 2 to 6 and the trim DAC) is drawn in Magic from the kit's device generators, one short Magic Tcl file a block, and passes the kit's KLayout DRC and LVS. It measures 116.8 um by 267.4 um (`make layout`). Every whole-detector bench simulates its extracted netlist, which keeps one device for each drawn unit, written as one finger with m equal to its finger count (193 devices from 3066 drawn fingers), with Magic's wiring capacitance (2.39 pF). Every cell writes its MOS devices the same way, since the kit's model divides the fringe capacitance by ng. The other blocks are still schematics.

A picture of the drawn chain, with the DAC at the bottom and stage 6 at the top, and stage 2 large beside it, is in `doc/pld_chain_layout.png`. The SAR controller goes through the stock OpenROAD flow on the kit's sg13g2_stdcell library, and pld_top puts the routed controller, as kit standard cells, beside the analog core.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the pins, the operating conditions and the calibration sequence, and gives every result with the run that made it.

## Results

These figures come from one run of `.ci/run` on a fresh clone of commit 1683178 (`make test`, which ran `signoff run` on both configurations, in 16.9 minutes and 106.6 core-minutes on 8 cores: pld_chain 2.0 minutes and 4.5 core-minutes, puklogdetect 14.5 minutes and 101.7 core-minutes). Later commits change only documents. An earlier run of the same circuits (commit b32f089) took 20.5 minutes and 125.1 core-minutes on the same machine. Runs of the same circuits differ in the third or fourth significant digit (the step error at ff_cold read 0.155, 0.152 and 0.154 dB in three runs; see the design notes). The Netlist column says whether the limiting chain was the extracted layout or the schematic, or whether the figure comes from the real-number model. signoff's table prints "on the schematic" for every puklogdetect row, because the extraction is handed to it as the chain's subcircuit: each run folder's `cells.spice` holds the extracted chain and says so in its second line, which you can read with `sed -n 2p build/signoff/puklogdetect/spec/detect/tt/cells.spice` ("pld_chain, extracted by the project"); its pld_chain subcircuit holds the 181 MOS devices and 12 resistors of the extraction. The other blocks are hand-written SPICE with estimated wire loads, and the SAR controller runs as RTL through d_cosim unless the row says otherwise. Each row names the bench and corner of `signoff/puklogdetect.toml` that made it.

| Figure | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| Step error of the middle level | at most 1 dB | 0.06 dB (0.15 dB at ff_cold, the largest) | extracted | detect, four corners |
| Log slope, -40 to -15 dBm | 7.8 to 8.2 mV/dB | 7.91 mV/dB | extracted | detect, tt |
| Log slope at every corner | 6.56 to 9.36 mV/dB | 7.34 mV/dB at ff_cold to 8.28 mV/dB at ss_hot | extracted | detect, four corners |
| Supply current | at most 18 mA | 15.2 mA | extracted | detect, tt |
| Calibration time | at most 1 us | 0.626 us at every corner | extracted | cal, four corners |
| Residual offset, nominal | at most 0.25 mV | 0.6 uV (code 64; 3.1 uV at ss_cold, the largest) | extracted | cal, four corners |
| Residual offset, worst of 16 seeds at four corners | at most 0.25 mV | 0.116 mV | extracted | cal, ff_cold sample 7 |
| Residual offset after a -40 dBm carrier | at most 0.25 mV | 2.8 uV (0.4 uV at ss_hot), code 64 | extracted | cal with carrier_dbm = -40 from the operating point, tt and ss_hot |
| Residual offset, reset released at the end of the supply ramp | at most 0.25 mV | 0.6 uV, done in 0.626 us | extracted | cal with t_release = 100n, tt |
| Residual offset at the MSB carry | at most 0.25 mV | 0.039 mV (code 64) | extracted | cal_carry, tt |
| Untrimmed offset sigma | at most 2 mV | 1.48 mV | extracted | offset, tt, 30 seeds |
| Trim reach below and above mid-code | at least 8 mV each way | 9.43 and 9.28 mV at ss_hot, the lowest (9.70 and 9.54 mV at tt); LSB 151 uV at tt | extracted | dac, four corners |
| Chain bandwidth | at least 1.2 GHz | 1.64 GHz (1.44 GHz at ss_cold, the lowest) | extracted, merged | chain_ac, four corners |
| Chain bandwidth, drawn chain's own configuration | at least 1.2 GHz | 1.29 GHz (1.12 GHz at ss_cold): open, see below | signoff's own extraction | chain_ac in `signoff run signoff/pld_chain.toml`, four corners |
| Smallest tail margin over V_DSAT | at least 50 mV | 213 mV (52 mV at ss_hot) | extracted | headroom, four corners |
| Gain servo phase margin | at least 45 deg | 67 deg (58 deg at ss_cold) | extracted | stab, four corners |
| Rectifier servo phase margin | at least 45 deg | 60 deg (58 deg at ss_cold) | extracted | stab, four corners |
| S11 at 900 MHz | at most -10 dB | -18.1 dB (-13.2 dB at ff_cold) | schematic stage 1 | input_net, four corners |
| rect0 output at -7 dBm, share of full | at most 0.40 | 0.23 (0.25 at ss_cold) | schematic | rect, four corners |
| Rectifiers' summed standing output against nominal, 16 seeds | at most 2 mV | 27.0 mV at sample 10 (2.9 mV the least): unmet, see below | schematic | rect_standing, tt |
| Noise seen by the latch while calibrating | at most 50 uV | 28.5 uV (33.9 uV at ss_hot), .noise estimate | extracted | noise, four corners |
| Dynamic range within 1 dB | at least 40 dB (stretch 45 dB) | 50.0 dB at ss_hot, the lowest (51.9 dB at tt) | model | model, four corners |
| Low end of the range | at most -47 dBm | -47.6 dBm at ff_cold, the highest (-49.2 dBm at tt) | model | model, four corners |
| High end of the range | at least -7 dBm | -0.4 dBm at ss_hot, the lowest (+2.6 dBm at tt) | model | model, four corners |
| Model slope | 7.8 to 8.2 mV/dB | 8.00 mV/dB | model | model, tt |
| Model against transistors at -30 dBm | at most 1 dB | 0.06 dB | model and extracted | agree, tt |
| Model against transistors at -45 and -10 dBm | at most 1 dB | 0.10 dB and 0.44 dB | model and extracted | agree, tt |
| Calibration bench around the model | 0 failed checks | 0 | RTL and model | logic |
| Unknown outputs after reset | 0 | 0 on the RTL, 0 on the routed netlist | RTL, routed netlist | logic; cal with controller = gates, tt |
| Calibration with the routed controller | 0.25 mV, 1 us | 0.6 uV (code 64), 0.626 us | extracted, routed netlist in Icarus | cal with controller = gates, tt |
| Routing and DRC violations of the controller | 0 | 0 | routed layout | flow |
| Setup slack at the slow corner, 5% derate | at least 0 ns | 13.38 ns | routed layout | flow |
| Hold slack at the fast corner, 5% derate | at least 0 ns | 0.099 ns | routed layout | flow |

The detect bench at the other corners of the specification, on the extracted chain. It starts from the operating point and releases reset at 50 ns, while the nominal calibration runs keep the supply ramp and the 1 us release at every corner.

| Corner | Step error | Slope | Supply current |
|---|---|---|---|
| ss_hot (1.08 V, 85 C) | 0.10 dB | 8.28 mV/dB | 14.9 mA |
| ss_cold (1.08 V, -40 C) | 0.06 dB | 7.38 mV/dB | 11.6 mA |
| ff_cold (1.32 V, -40 C) | 0.15 dB | 7.34 mV/dB | 15.1 mA |

The chain bandwidth on each netlist of the drawn chain (chain_ac, GHz):

| Netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| merged extraction of `make layout`, which the whole-detector benches simulate (run above) | 1.64 | 1.51 | 1.44 | 1.75 |
| signoff's own per-finger extraction (run above, pld_chain) | 1.29 | 1.15 | 1.12 | 1.42 |
| the same with the neutralising devices' junction areas set to those drawn (design notes) | 1.67 | 1.53 | 1.47 | 1.78 |
| merged extraction with pre_layout=1, the kit's own overlap estimate, a conservative bound (design notes) | 1.42 | 1.31 | 1.25 | 1.49 |
| schematic (`signoff sim` with `--schematic`, design notes) | 1.68 | 1.56 | 1.48 | 1.76 |

The transistor power sweep (`make sweep`, outside CI, on the extracted chain of commit b32f089) steps 900 MHz from -65 to +5 dBm with the trim held at code 64 and fits a line from -40 to -15 dBm. These noiseless runs hold 1 dB from -55.8 to +1.2 dBm at tt (slope 7.86 mV/dB), from -58.6 to -2.1 dBm at ss_hot, from -59.8 to -0.8 dBm at ss_cold and from -53.0 to +4.1 dBm at ff_cold, and inside -47.5 to -7.5 dBm the largest error is 0.30 dB (ff_cold, -47.5 dBm). `doc/design_notes.rst` has the table beside those of earlier designs. The dynamic-range rows of the specification are judged on the model, which adds the chain's input noise (a .noise estimate, 172 uV rms at tt) and a residual offset of 0.25 mV to the signal as power, so its range starts near -49 dBm. `make plots` compares the model with this sweep level by level: 0.26 dB at -15 dBm and 0.42 dB at -10 dBm at tt.

pld_top, with the routed controller as 93 kit cells (874 transistors), calibrated at tt in one transistor-level run (`make top`, outside CI, on the circuits of commit b32f089) to code 64 with 0.6 uV in 0.626 us, and the Icarus reset test on the same routed netlist found no unknown output and no failure.

Not every row is met. Two rows stand in `signoff/pending`, which `make test` prints, so both configurations end in `SIGNOFF OPEN`; the same list holds six findings of the design review (DR-28 to DR-31, DR-34 and DR-35: supply rejection, the model's offset and noise, the agree bench and the flow's slacks) that are not fixed yet:

- The drawn chain's own bandwidth row (pld_chain, chain_bandwidth) misses at ss_hot and ss_cold on signoff's own extraction. Magic's flat extraction gives each neutralising device, whose drain and source share a net, that net's whole junction area on one finger and zero on the rest, and the kit's model computes an area for every zero, so that netlist carries about 2.5 times the drawn junction on each stage output. The row is listed as a fault of the tool. The same locked row, on the merged extraction that keeps each finger's drawn junction, is met in puklogdetect, and signoff's netlist with only those areas set right agrees with the merged one within 1.8 percent at every corner.
- The rectifiers' standing output under mismatch (rect_standing_offset) is out of reach after three recorded attempts: the threshold mismatch of the rectifiers' narrow input devices needs about 100 fF a side to hold 2 mV, where the chain's bandwidth allows 2.6 fF.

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

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`), together with ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), Yosys, Tcl 8.6 and the IHP SG13G2 kit under `PDK_ROOT`. `make plots` also needs gnuplot, which it installs from Debian's gnuplot-nox package when it is missing. `signoff run signoff/puklogdetect.toml` runs every bench at the four corners of the specification (tt, ss_hot, ss_cold, ff_cold) and the mismatch samples, and holds each figure to the locked limits. `signoff run signoff/pld_chain.toml` checks the drawn chain on its own: DRC, LVS, extraction and its bandwidth. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. In the run above both configurations ended in `SIGNOFF OPEN`, with only the two rows of `signoff/pending` failing. pld_chain also reruns a planted layout fault (the DAC's reference bus cut short of its array), which must fail LVS, and puklogdetect reruns three planted faults (a rectifier-servo capacitor drawn too small, a filter resistor 11 percent short, and a SAR controller that sets its next trial bit two places below the decided bit instead of one), and each must make its row fail.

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
