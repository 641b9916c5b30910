# Crossing runs

Each bench ran once, outside CI, at corners that the specification's supply and temperature ranges allow beyond the four locked ones. The configuration is `runs/crossings.toml` and the command `make crossings`. All figures are from the schematic, on the tree after the injection was widened to 0.4 V of overdrive.

| Figure | ss_m20C_1v70, R and C low | ff_085C_1v70, R and C low | ff_085C_1v70, R and C high | ff_m20C_1v90, R and C high | Limit |
|---|---|---|---|---|---|
| Conversion gain (dB) | 29.2 | 27.0 | 31.1 | 34.0 | 18 or more |
| Power (mW) | 19.6 | 19.8 | 19.5 | 22.0 | 40 or less, at tt only |
| S11 worst in band (dB) | -23.4 | -17.0 | -13.7 | -16.8 | -10 or less |
| K min | 1568 | 1091 | 777 | 995 | above 1 |
| delta max | 0.981 | 0.982 | 0.981 | 0.981 | below 1 |
| DSB NF estimate (dB) | 3.41 | 5.15 | 4.51 | 2.86 | 7 or less |
| Flicker rise estimate (dB) | 0.30 | 0.57 | 0.25 | 0.07 | 6 or less |
| Quad current a side (mA) | 0.546 | 0.535 | 0.539 | 0.595 | 0.49 to 0.63 |
| Follow margin | 1.91 | 2.11 | 1.65 | 1.49 | 1.2 or more |
| Transconductor saturation margin (V) | 0.288 | 0.338 | 0.199 | 0.419 | 0.05 or more |
| Injection saturation margin (V) | 0.125 | 0.053 | 0.055 | 0.090 | printed only |
| Injection cascode saturation margin (V) | 0.313 | 0.029 | 0.060 | 0.233 | printed only |

Every row holds at these corners. Fast and hot at 1.7 V is the tightest case. The low-threshold quad's gate-source voltage is lowest there, so its source node rises toward the injection cascode. With the injection at its first overdrive of 0.5 V the cascode left saturation by 44 mV at this corner, so the injection now runs at 0.4 V of overdrive and every device keeps some margin.

## Extracted core

The chain and noise benches ran once more at the same four corners with the mixer core extracted from its layout (capacitance only), on the tree with the 0.1 pF LO edge capacitor, the 2 um degeneration units and the injection replica 2.5% wide. The other blocks are schematic, and the sparam bench was not rerun. Commands: `signoff sim runs/crossings.toml chain|noise --corner NAME`.

| Figure | ss_m20C_1v70, R and C low | ff_085C_1v70, R and C low | ff_085C_1v70, R and C high | ff_m20C_1v90, R and C high | Limit |
|---|---|---|---|---|---|
| Conversion gain (dB) | 28.7 | 26.0 | 29.8 | 33.3 | 18 or more |
| Power (mW) | 19.5 | 19.9 | 19.6 | 22.1 | 40 or less, at tt only |
| DSB NF estimate (dB) | 3.53 | 5.55 | 4.84 | 2.95 | 7 or less |
| Flicker rise estimate (dB) | 0.46 | 0.93 | 0.55 | 0.16 | 6 or less |
| Quad current a side (mA) | 0.549 | 0.567 | 0.563 | 0.618 | 0.49 to 0.63 |
| Source node capacitance (fF) | 127 | 116 | 116 | 113 | printed only |
| Follow margin | 1.81 | 2.05 | 1.81 | 1.66 | 1.2 or more |
| Transconductor saturation margin (V) | 0.290 | 0.325 | 0.184 | 0.405 | 0.05 or more |
| Injection saturation margin (V) | 0.136 | 0.065 | 0.071 | 0.102 | printed only |
| Injection cascode saturation margin (V) | 0.324 | 0.036 | 0.084 | 0.256 | printed only |

Every row still holds. Fast and hot at 1.7 V with low R and C stays the tightest case for the injection cascode, whose margin rose from 29 to 36 mV because the edge capacitor lowers the quad-gate swing and with it the source node's peaks.

## Sinks, steering LNA and limiting LO buffer

The chain, sparam and noise benches ran once more at the same four corners on commit 85f1f3c: the core with the sinks, the LNA with its steering cascode and the LO buffer rebuilt around its crossing slope. The mixer core is extracted (capacitance only) and the other blocks are schematic. Command: `signoff sim runs/crossings.toml chain sparam noise --corner ss_m20C_1v70_rclow,ff_085C_1v70,ff_085C_1v70_rchigh,ff_m20C_1v90_rchigh -j 4`.

| Figure | ss_m20C_1v70, R and C low | ff_085C_1v70, R and C low | ff_085C_1v70, R and C high | ff_m20C_1v90, R and C high | Limit |
|---|---|---|---|---|---|
| Conversion gain (dB) | 29.5 | 27.3 | 29.9 | 33.3 | 18 or more |
| Power (mW) | 20.6 | 20.9 | 20.3 | 22.5 | 40 or less, at tt only |
| S11 worst in band (dB) | -26.0 | -19.3 | -15.0 | -17.7 | -10 or less |
| K min | 1967 | 1336 | 898 | 1097 | above 1 |
| delta max | 0.952 | 0.954 | 0.960 | 0.959 | below 1 |
| DSB NF estimate (dB) | 4.26 | 6.17 | 5.97 | 3.78 | 7 or less |
| Flicker rise estimate (dB) | 0.37 | 0.53 | 0.76 | 0.48 | 6 or less |
| Quad current a side (mA) | 0.550 | 0.587 | 0.579 | 0.585 | 0.49 to 0.63 |
| Source node capacitance (fF) | 124 | 113 | 113 | 110 | printed only |
| Follow margin | 1.53 | 1.98 | 2.51 | 2.38 | 1.2 or more |
| Transconductor saturation margin (V) | 0.310 | 0.338 | 0.207 | 0.427 | 0.05 or more |
| Sink saturation margin (V) | 0.051 | 0.045 | 0.113 | 0.140 | 0.05 or more at the locked corners |
| Injection saturation margin (V) | 0.132 | 0.093 | 0.105 | 0.134 | printed only |
| Injection cascode saturation margin (V) | 0.311 | 0.024 | 0.086 | 0.263 | printed only |

The specification's rows hold at all four corners. The sinks' own 50 mV bound, which CI judges at the four locked corners, is missed by 5 mV at ff_085C_1v70 with R and C low (44.6 mV), and the injection cascode keeps only 24 mV there: fast and hot at 1.7 V leaves the quad's source node the narrowest window. A chain run at that corner with the LO buffer of 31b5ce2 (the single pair) read the same 44.6 and 23.7 mV, so the window comes from the sinks and not from the new buffer (`signoff sim runs/crossings.toml chain --corner ff_085C_1v70`, same netlists otherwise). It stays open in `signoff/pending`.
