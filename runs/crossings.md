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
