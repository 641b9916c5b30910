# Capsiro I channel datasheet

Capsiro is the I channel of a direct-conversion receive front end for UMTS band I (2110 to 2170 MHz) on SKY130. A cascode LNA, an active balun and a current-injection Gilbert mixer convert the 50 ohm RF input to a differential zero-IF output, which drives the baseband filter's 1 pF on each pin. The LO input is DC-coupled to the LO buffer, so the application must AC-couple it. The gain pin at VDD selects high gain, in which every row below is measured, and at 0 V it steers part of the LNA current away.

Each figure says where it comes from: the model, the schematic, or the extracted layout. The benches simulate the mixer core as extracted from its layout (capacitance only) and the other blocks from their schematics. The noise figures are estimates from .noise over 64 frozen LO phases, because ngspice has no periodic noise analysis.

## Pins

| Pin | Function |
|---|---|
| `rf` | RF input, 50 ohm, through the bondwire and pad |
| `lo` | LO input, 0 dBm available at 2140 MHz, AC-coupled by the application |
| `iref` | 50 uA bias reference into the chip |
| `gain` | high gain at VDD, low gain at 0 V |
| `ifp`, `ifn` | differential IF output into 1 pF each |
| `vdd`, `vss` | 1.8 V supply and ground |

## Rows of the specification

Each figure is the worst over the corners (and mismatch samples, where a row has them) of the signoff run `capsiro` in `build/signoff/capsiro` (signoff 1.6c, verdict OPEN). A row with no figure yet is listed as not measured.

| Row | Definition | Worst | Unit | Where | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| `function_tt` | voltage conversion gain of the whole chain at a 10 MHz IF, LO 2140 MHz, at typical (transistors) | 30.52 | dB | tt_027C_1v80 | at least 18 | extracted mixer_core, schematic rest | met |
| `conv_gain` | voltage conversion gain at a 10 MHz IF, differential IF amplitude at the 1 pF load over the available RF voltage, mixer core extracted (transistors) | 30.09 | dB | ff_m20C_1v90 | at least 18 | extracted mixer_core, schematic rest | met |
| `s11` | worst S11 from 2110 to 2170 MHz at the 50 ohm source, through the lumped pad and bondwire (schematic) | -17.31 | dB | ss_085C_1v70 | at most -10 | extracted mixer_core, schematic rest | met |
| `stability_k` | least Rollett K from 0.1 to 10 GHz, RF pin to the balun's differential output (transistors) | 1353 |  | ss_m20C_1v70 | at least 1 | extracted mixer_core, schematic rest | met |
| `stability_delta` | largest \|S11 S22 - S12 S21\| from 0.1 to 10 GHz, same two-port (transistors) | 0.959 |  | ss_085C_1v70 | at most 1 | extracted mixer_core, schematic rest | met |
| `nf_dsb` | DSB noise figure at a 1 MHz IF, a Friis estimate from .noise at RF and .noise over frozen LO phases (estimate) | 5.857 | dB | ss_085C_1v70 | at most 7 | extracted mixer_core, schematic rest, estimate | met |
| `flicker` | output noise density at 100 kHz over that at 2 MHz, the same estimate (estimate) | 0.7977 | dB | ss_085C_1v70 | at most 6 | extracted mixer_core, schematic rest, estimate | met |
| `iip3` | input IP3, tones at LO+1.0 and LO+1.2 MHz, on the model built at that corner (model) | -15.92 | dBm | ss_m20C_1v70 | at least -22 | model | met |
| `iip2` | input IP2 with the worst of ten fixed-seed mismatch draws of the quad and transconductor, before calibration (model) | not measured | dBm |  | at least 30 | model | not measured, stretch |
| `p1db` | input 1 dB compression point (model) | -25.59 | dBm | ss_m20C_1v70 | at least -32 | model | met, stretch |
| `power` | supply power averaged over the settled transient, with the LO running (transistors) | 21.51 | mW | tt_027C_1v80 | at most 40 | extracted mixer_core, schematic rest | met |
| `model_agreement` | magnitude of the model's conversion gain less the transistors' at the 10 MHz IF, at each corner | 0.2044 | dB | ff_m20C_1v90 | at most 1 | model | met |
| `iip3_model_difference` | model IIP3 less the transistor chain's, two tones of -45 dBm at LO+10 and LO+12 MHz (model and transistors) | 1.658 | dB | tt_027C_1v80 | at least -2 and at most 2 | model, extracted mixer_core, schematic rest | met |
| `p1db_model_difference` | model input P1dB less the transistor chain's, one tone at LO+10 MHz (model and transistors) | 1.327 | dB | tt_027C_1v80 | at least -2 and at most 2 | model, extracted mixer_core, schematic rest | met |
| `quad_current_low` | quad current of the lower side, summed over its quad devices, averaged over the settled transient (transistors) | 0.535 | mA | ss_m20C_1v70 | at least 0.49 | extracted mixer_core, schematic rest | met |
| `quad_current_high` | quad current of the higher side, summed over its quad devices, averaged over the settled transient (transistors) | 0.5833 | mA | ff_m20C_1v90 | at most 0.63 | extracted mixer_core, schematic rest | met |
| `follow_margin` | quad current over the source node's capacitance (devices from .op and extracted wiring) times the steepest falling LO gate slope (transistors) | 1.854 |  | ff_m20C_1v90 | at least 1.2 | extracted mixer_core, schematic rest | met |
| `tc_saturation` | least of source node less degeneration drop less the transconductor's saturation voltage over the transient (transistors) | 0.1291 | V | ss_085C_1v70 | at least 0.05 | extracted mixer_core, schematic rest | met |
| `sink_saturation` | least of the transconductor source less the sink's saturation voltage over the transient (transistors) | 0.07706 | V | ff_m20C_1v90 | at least 0.05 | extracted mixer_core, schematic rest | met |
| `quad_current_low_mismatch` | quad current of the lower side, summed over its quad devices, averaged over a short settled transient (transistors), over ten fixed mismatch seeds at tt, ss_085C_1v70 and ss_m20C_1v70 | 0.5039 | mA | ss_m20C_1v70 sample 9 | at least 0.49 | extracted mixer_core, schematic rest | met |
| `quad_current_high_mismatch` | quad current of the higher side, summed over its quad devices, averaged over a short settled transient (transistors), over ten fixed mismatch seeds at tt, ss_085C_1v70 and ff_m20C_1v90 | 0.6172 | mA | ff_m20C_1v90 sample 10 | at most 0.63 | extracted mixer_core, schematic rest | met |
| `follow_margin_mismatch` | quad current over the source node's capacitance (devices from .op and extracted wiring) times the steepest falling LO gate slope (transistors), over ten fixed mismatch seeds at tt and ss_085C_1v70 | 1.636 |  | ss_085C_1v70 sample 7 | at least 1.2 | extracted mixer_core, schematic rest | met |
| `tc_saturation_mismatch` | least of source node less degeneration drop less the transconductor's saturation voltage over a short settled transient (transistors), over ten fixed mismatch seeds at tt and ss_085C_1v70 | 0.0798 | V | ss_085C_1v70 sample 7 | at least 0.05 | extracted mixer_core, schematic rest | met |
| `sink_saturation_mismatch` | least of the transconductor source less the sink's saturation voltage over a short settled transient (transistors), over ten fixed mismatch seeds at tt and ss_085C_1v70 | 0.07229 | V | tt_027C_1v80 sample 6 | at least 0.05 | extracted mixer_core, schematic rest | met |
| `gain_step` | conversion gain at a 10 MHz IF with the gain pin at vdd less that with it at 0 V, same corner (transistors) | 15.68 | dB | tt_027C_1v80 | at least 15 | extracted mixer_core, schematic rest | met |
| `s11_low_gain` | worst S11 from 2110 to 2170 MHz with the gain pin at 0 V (schematic) | -19.42 | dB | ss_085C_1v70 | at most -10 | extracted mixer_core, schematic rest | met |
| `stability_k_low_gain` | least Rollett K from 0.1 to 10 GHz with the gain pin at 0 V (transistors) | 5.061e+04 |  | ss_m20C_1v70 | at least 1 | extracted mixer_core, schematic rest | met |
| `stability_delta_low_gain` | largest \|S11 S22 - S12 S21\| from 0.1 to 10 GHz with the gain pin at 0 V (transistors) | 0.959 |  | ss_085C_1v70 | at most 1 | extracted mixer_core, schematic rest | met |
| `iip3_low_gain_rise` | transistor IIP3 with the gain pin at 0 V less that at vdd, tones of -45 dBm at LO+10 and LO+12 MHz (transistors) | 11.43 | dB | tt_027C_1v80 | at least 6 | extracted mixer_core, schematic rest | met |
| `lo_low_gain_difference` | magnitude of the conversion gain at -5 dBm of LO less that at 0 dBm, signed value printed beside (transistors) | 0.2825 | dB | ss_085C_1v70 | at most 1 | extracted mixer_core, schematic rest | met |
| `lo_high_gain_difference` | magnitude of the conversion gain at +5 dBm of LO less that at 0 dBm, signed value printed beside (transistors) | 0.03464 | dB | ss_085C_1v70 | at most 1 | extracted mixer_core, schematic rest | met |
| `follow_margin_lo_high` | follow margin at +5 dBm of LO (transistors) | 1.744 |  | ff_m20C_1v90 | at least 1.2 | extracted mixer_core, schematic rest | met |
| `follow_margin_lo_high_mismatch` | follow margin at +5 dBm of LO over ten fixed mismatch seeds at ss_085C_1v70, short settled transient (transistors) | 1.605 |  | ss_085C_1v70 sample 7 | at least 1.2 | extracted mixer_core, schematic rest | met |
| `phase_freeze` | largest miss of a frozen phase's quad-gate voltage against its target from the LO transient | 0.2361 | mV | ss_m20C_1v70 | at most 5 | extracted mixer_core, schematic rest | met |
| `transfer_linearity` | quad offset transfer from plus and minus 5 mV against plus and minus 10 mV | 0.014 | % | ff_m20C_1v90 | at most 5 | extracted mixer_core, schematic rest | met |
| `transfer_frozen_answer` | quad offset transfer from the offset transient with the LO held at the crossing, against the .op transfer there | 0.001 | % | ss_m20C_1v70 | at most 2 | extracted mixer_core, schematic rest | met |
| `transfer_slope_answer` | quad offset transfer with the LO drive raised 20%, against the nominal transfer scaled by the inverse of the crossing slope | 1.992 | % | ff_m20C_1v90 | at most 10 | extracted mixer_core, schematic rest | met |
| `transfer_known_answer` | rise of the quad offset transfer with 50 fF added at its source node, against 2 C f_LO R_L | 88.08 | % | ff_m20C_1v90 | at most 10 | extracted mixer_core, schematic rest | missed, pending |
| `balun_balance` | worst amplitude ratio of the balun's two outputs at the transconductor gates from 2110 to 2170 MHz, phase error from antiphase printed beside (schematic) | 1.101 | dB | ss_085C_1v70 | at most 2 | extracted mixer_core, schematic rest | met |

## Curves

The curves were simulated at tt_027C_1v80 and recorded in `runs/curves` (`runs/curves.md` says what ran). Each conversion gain point is one transient of the whole chain with the RF at -45 dBm available and the LO at 0 dBm available, read after 200 ns of settling over at least two IF periods.

### Conversion gain over the IF

![conversion gain over the IF](datasheet/gain_if.png)

Source: extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a.

### Conversion gain over the band

The LO sits 10 MHz under the RF at each point.

![conversion gain over the band](datasheet/gain_band.png)

Source: extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a.

### Conversion gain over LO drive

The gain pin at VDD and at 0 V, the LO drive as available power into the 50 ohm pin.

![conversion gain over LO drive](datasheet/gain_lo.png)

Source: extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a.

### Output noise density, estimate

The curve is the estimated differential output density. The dashed line is its white floor, which holds the front end and the mixer's thermal terms. The flicker rise is read between 100 kHz and 2 MHz, 0.47 dB on this curve.

![output noise density](datasheet/noise.png)

Source: extracted mixer_core, schematic rest, tt_027C_1v80, estimate, runs/curves, commit f633cb5a028a.

### S11

S11 at the RF pin with the gain pin at VDD, from 1.5 to 3 GHz, and in band with the gain pin at 0 V.

![S11 at the RF pin](datasheet/s11.png)

Source: extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a.

## Low gain

The gain pin's two levels at tt_027C_1v80, LO 2140 MHz. Source: extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a; noise estimates extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a (gain pin at VDD) and extracted mixer_core, schematic rest, tt_027C_1v80, runs/curves, commit f633cb5a028a (gain pin at 0 V).

| Figure | Gain pin at VDD | Gain pin at 0 V | Unit |
|---|---|---|---|
| conversion gain at a 10 MHz IF | 30.52 | 14.84 | dB |
| worst S11 from 2110 to 2170 MHz | -20.10 | -23.84 | dB |
| DSB noise figure, estimate | 4.84 | 17.17 | dB |
| noise at 100 kHz over noise at 2 MHz, estimate | 0.47 | 0.97 | dB |

## Two-tone output of the model

![two-tone output spectrum of the model](datasheet/twotone.png)

Source: model, runs/model/twotone.csv.

## Drawn mixer core

The mixer core as drawn by `make layout`, which every bench simulates extracted from this layout.

![drawn mixer core](mixer_core.png)

Source: layout, `build/gds/mixer_core.gds`.
