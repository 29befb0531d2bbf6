# PukLogDetect

PukLogDetect is a 900 MHz RF power detector macro for IHP SG13G2. It turns the power of a 50 ohm source into a DC voltage that rises by 8 mV for each dB, and it calibrates its own offset at start-up. It is meant for the carrier-leakage calibration loop of a direct-conversion transmitter and runs from 1.08 to 1.32 V over -40 to 85 C.

The detector uses successive detection. Six DC-coupled limiting stages of 10 dB each feed seven full-wave rectifiers, whose currents sum into an rsil and cap_cmim low-pass near 10 MHz. At each reset release a SAR controller trims the chain's input offset through a 7-bit current DAC on stage 1, reading stage 6 with a StrongARM latch while a PMOS switch shorts the input.

```
 RFIN ─┬─ 50R rsil                                                          VOUT
       │                                                                      ▲
       └─||─ INP ─┬─[lim_in]─o1─[lim]─o2─[lim]─o3─[lim]─o4─[lim]─o5─[lim]─o6─┬─[cmp]→ CMP
  INN ─||─ VSS    │     ▲                                                    │
  VCM ─rppd─INP,INN   [dac]←TRIM, HALF                                       │
  SHORT ─ PMOS INP↔INN                                                       │
               [rect0] [rect1]  [rect2]  [rect3]  [rect4]  [rect5]  [rect6]──┘
                  └──────────── currents summed ─────────────┘→ [lpf] → VOUT
  IBIAS → [bias] → VTAIL (gain servo), VRECT (rectifier servo), IDAC, VCM
  CLK, RST_N → [sar] → TRIM[6:0], HALF, SHORT, CLKC, DONE ← CMP
```

## Results

These figures come from the schematic (hand-written SPICE with estimated wire loads) in ngspice, with the SAR controller running as RTL through d_cosim. No block is drawn yet. Each names the bench and corner of `signoff/puklogdetect.toml` that made it, in `signoff run` or `signoff sim`. A whole `signoff run` takes about 24 minutes on 8 cores.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Step error of the middle level | at most 1 dB | 0.16 dB | detect, tt |
| Log slope, -40 to -15 dBm | 7.8 to 8.2 mV/dB | 8.06 mV/dB | detect, tt |
| Supply current | at most 18 mA | 11.3 mA | detect, tt |
| Calibration time | at most 1 us | 0.626 us | cal, tt |
| Residual offset, nominal | at most 0.25 mV | 0.6 uV (code 64) | cal, tt |
| Residual offset, worst of 16 seeds at four corners | at most 0.25 mV | 0.108 mV | cal, ss_cold sample 12 |
| Residual offset at the MSB carry | at most 0.25 mV | 0.069 mV (code 63) | cal_carry, tt |
| Untrimmed offset sigma | at most 2 mV | 1.64 mV | offset, tt, 30 seeds |
| Chain bandwidth | at least 1.2 GHz | 1.36 GHz (1.28 GHz at ss_cold, the lowest corner) | chain_ac, tt and all corners |
| Gain servo phase margin | at least 45 deg | 85 deg | stab, tt |
| Rectifier servo phase margin | at least 45 deg | 62 deg (59 deg at ff_cold, the lowest corner) | stab, tt and all corners |
| Input noise while calibrating | none (estimate) | 3.8 nV/rtHz, 29 uV rms | noise, tt (.noise) |
| rect0 output at -7 dBm, share of full | at most 0.40 | 0.24 | rect, tt |
| Residual offset after a -40 dBm carrier | at most 0.25 mV | 0.257 mV, not met | cal with carrier_dbm = -40, tt |

The detect bench at the other corners of the specification:

| Corner | Step error | Slope | Supply current |
|---|---|---|---|
| ss_hot (1.08 V, 85 C) | 0.21 dB | 8.50 mV/dB | 10.7 mA |
| ss_cold (1.08 V, -40 C) | 0.19 dB | 7.92 mV/dB | 8.3 mA |
| ff_cold (1.32 V, -40 C) | 0.04 dB | 7.61 mV/dB | 11.8 mA |

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Commands

    make detect    # the whole detector at typical: calibration, then three RF levels
    make test      # unit tests, then signoff run on every configuration, then signoff/pending

`make detect` prints the calibration time and code and the output at -40, -27.5 and -15 dBm. `make test` is what `.ci/run` calls.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`), together with ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog, Tcl 8.6 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/puklogdetect.toml` runs every bench at the four corners of the specification (tt, ss_hot, ss_cold, ff_cold) and the mismatch samples, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file |
| rtl/ | the SAR controller and its testbench |
| benches/ | ngspice decks and their shared fixtures |
| scripts/ | Tcl measurement code read by the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, tests/cases/ |
| doc/ | design review table and design notes |
