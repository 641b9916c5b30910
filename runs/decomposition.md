# IM2 decomposition of the mixer core over mismatch

The mixer core's IM2 over the mismatch seeds was split into its mechanisms on the transistor chain at tt_027C_1v80. The core is extracted from its layout (capacitance only) and the other blocks are simulated from their schematics. Every figure here is from a transistor two-tone run, the same stimulus as the `twotone` bench: two tones at LO+10 and LO+12 MHz, -45 dBm available each, IM2 read at 2 MHz on the differential output over 500 ns after 200 ns of settling. IIP2 is referred to one tone. The numerical floor is the larger of the fourth-order bins at 4 and 18 MHz, and sits near -96 dBc in every run.

The bench is `capsiro/decompose.py` with the configuration `runs/decompose.toml`. On the die without mismatch it applies each seed's mechanisms one at a time through bench-side `alter` statements, with devices found by their nets in the simulated netlist. At a mismatch seed it runs the whole die three times: plain, with the gates' differential IF shorted, and with the gates' whole IF held at their bias.

- Offsets: each pair is shifted in `delvto`, the first device up and the second down by half the step, so the pair current stays put. The step comes from a known shift of +5 mV on every q1 finger, which moved the q1/q2 offset by 4.863 mV (4.86 mV in `runs/mismatch.md`).
- Transconductor imbalance: every tcp finger is shifted in `delvto` until the summed device gm of the two sides differs by the seed's gm imbalance. A +5 mV shift gave -0.597%.
- Load mismatch: the body and heads of the ifp load are scaled together.
- The gates' differential IF is shorted by 10 uH between `xdut.rfp` and `xdut.rfn` (126 ohm at 2 MHz, 134 kohm at the tones). The whole IF is held by 10 uH from each gate to a copy of `xdut.vbtc`, low-passed at 160 Hz. Both are ideal bench elements and stand in for a high-pass ahead of the gates.

## Applied mechanisms

Each shift was read back in DC before the transients, with the offsets from the `mismatch` bench's fine sweep and the imbalances from the operating point at the crossing. The die without mismatch reads 0.000 mV on both pairs, 0.000% gm imbalance and 0.000% load mismatch.

| Seed | Mechanism | Applied | Target | Read back |
|---|---|---|---|---|
| 3 | offset difference | pairs at +/- half of 11.724 mV | +5.862 / -5.862 mV | +5.860 / -5.860 mV |
| 3 | offset mean | both pairs at the mean | +3.113 / +3.113 mV | +3.112 / +3.112 mV |
| 3 | both offsets (known answer) | difference and mean together | +8.975 / -2.749 mV | +8.972 / -2.748 mV |
| 3 | tc imbalance | tcp +1.302 mV | -0.156% | -0.155% |
| 3 | load mismatch | ifp load +0.698% | 0.698% | 0.698% |
| 8 | offset difference | pairs at +/- half of -0.622 mV | -0.311 / +0.311 mV | -0.311 / +0.311 mV |
| 8 | offset mean | both pairs at the mean | +4.669 / +4.669 mV | +4.667 / +4.667 mV |
| 8 | both offsets (known answer) | difference and mean together | +4.358 / +4.980 mV | +4.356 / +4.978 mV |
| 8 | tc imbalance | tcp -3.499 mV | 0.418% | 0.413% |
| 8 | load mismatch | ifp load +0.018% | 0.018% | 0.018% |
| 4 | offset difference | pairs at +/- half of 0.071 mV | +0.035 / -0.035 mV | +0.035 / -0.035 mV |
| 4 | offset mean | both pairs at the mean | -3.856 / -3.856 mV | -3.855 / -3.855 mV |
| 4 | both offsets (known answer) | difference and mean together | -3.821 / -3.891 mV | -3.819 / -3.890 mV |
| 4 | tc imbalance | tcp -8.294 mV | 0.991% | 0.972% |
| 4 | load mismatch | ifp load -2.386% | -2.386% | -2.386% |

The offsets are given as q1/q2 and q3/q4. The transconductor shift matches the seed's device gm imbalance. Its degenerated imbalance was not read, so at seed 8 (0.418% in gm, 0.732% degenerated in `runs/mismatch.md`) the degeneration's own mismatch is not applied.

## One mechanism at a time

Every transient ran on the die without mismatch. The change is the IM2 phasor of the run less that of the floor run, over the mean tone amplitude, so it is that mechanism's own part. The phases compare between runs because every run has the same sources. A change under about -93 dBc is within a few dB of the numerical floor and is only an estimate.

| Seed | Mechanism | IM2 (dBc) | IIP2 (dBm) | IM2 over floor bins (dB) | Change (dBc) | Phase of change (deg) |
|---|---|---|---|---|---|---|
| all | none (floor) | -82.9 | 37.9 | 13.0 | | |
| all | none, gates' differential IF shorted | -86.3 | 41.3 | 9.7 | -86.8 | 76 |
| 3 | offset difference | -65.7 | 20.7 | 30.0 | -64.9 | 173 |
| 3 | offset mean | -83.6 | 38.6 | 12.6 | -94.7 | -81 |
| 3 | offset mean, differential IF shorted | -85.1 | 40.1 | 11.2 | -103.0 | |
| 3 | tc imbalance | -85.8 | 40.8 | 10.3 | -91.2 | 180 |
| 3 | load mismatch | -80.1 | 35.1 | 15.8 | -91.2 | 33 |
| 8 | offset difference | -80.3 | 35.3 | 15.5 | -90.4 | -7 |
| 8 | offset mean | -83.7 | 38.7 | 12.9 | -91.4 | -80 |
| 8 | offset mean, differential IF shorted | -84.5 | 39.5 | 12.1 | -99.2 | |
| 8 | tc imbalance | -77.3 | 32.3 | 18.4 | -83.0 | 0 |
| 8 | load mismatch | -82.8 | 37.8 | 13.1 | -123 | 33 |
| 4 | offset difference | -83.2 | 38.2 | 12.7 | -109 | 173 |
| 4 | offset mean | -81.6 | 36.6 | 14.1 | -93.2 | 99 |
| 4 | offset mean, differential IF shorted | -88.0 | 43.0 | 7.8 | -101.2 | |
| 4 | tc imbalance | -73.0 | 28.0 | 21.3 | -75.9 | 0 |
| 4 | load mismatch | -94.6 | 49.6 | 1.3 | -80.9 | -145 |

The change with the differential IF shorted is taken against the shorted floor run. The phases fall on three axes:

- The offset difference, the transconductor imbalance and the real part of the floor lie on one line (0 and 180 degrees). They scale as -48 ppm of the tone per mV of offset difference and +170 ppm per % of gm imbalance, so 1% of imbalance acts like 3.5 mV of offset difference.
- The offset mean lies at right angles (-5.7 ppm per mV along -90 degrees), as does the part of the floor that the differential short removes (46 ppm at 76 degrees).
- The load mismatch lies at 33 degrees, in phase with the floor, at 38 ppm per %. It turns the output's common-mode IM2 into a differential one.

The floor with the mechanisms' changes added reproduces the whole die within 1.5 dB:

| Seed | Floor plus the four changes (dBc) | Whole die (dBc) |
|---|---|---|
| 3 | -65.7 | -64.6 |
| 8 | -75.6 | -75.0 |
| 4 | -77.1 | -78.6 |

## Whole die at each seed

The plain runs reproduce `runs/mismatch.md` to 0.1 dB. The die without mismatch reads 32.6 mV of each tone at the gates (differential), 43.7 uV (-57.5 dBc) of the differential 2 MHz product and 56.8 uV (-55.2 dBc) of the common-mode one.

| Seed | Gates | IM2 (dBc) | IIP2 (dBm) | IM2 over floor bins (dB) | Tone at gates (mV) | 2 MHz differential at gates (uV) | 2 MHz common at gates (uV) |
|---|---|---|---|---|---|---|---|
| 3 | as built | -64.6 | 19.6 | 31.9 | 31.5 | 42.4 (-57.4 dBc) | 56.4 (-54.9 dBc) |
| 3 | differential IF shorted | -64.6 | 19.6 | 32.1 | 31.6 | 0.3 | 56.3 |
| 3 | whole IF held | -64.4 | 19.4 | 32.1 | 31.5 | 0.5 | 0.5 |
| 8 | as built | -75.0 | 30.0 | 19.7 | 34.3 | 49.3 (-56.8 dBc) | 64.3 (-54.5 dBc) |
| 8 | differential IF shorted | -76.2 | 31.2 | 18.6 | 34.3 | 0.3 | 64.3 |
| 8 | whole IF held | -76.2 | 31.2 | 18.6 | 34.3 | 0.6 | 0.6 |
| 4 | as built | -78.6 | 33.6 | 17.3 | 32.1 | 45.6 (-57.0 dBc) | 59.6 (-54.6 dBc) |
| 4 | differential IF shorted | -78.3 | 33.3 | 17.7 | 32.1 | 0.3 | 59.8 |
| 4 | whole IF held | -78.3 | 33.3 | 17.7 | 32.1 | 0.6 | 0.6 |

## Conclusions

- Seed 3 is set by the offset difference alone (-64.9 dBc of -64.6 dBc).
- Seed 8 is set by the transconductor imbalance (-83.0 dBc), the die's own floor (-84.5 dBc along that axis) and the small offset difference (-90.4 dBc), all in phase. Its mean offset adds -91.4 dBc at right angles, so it does not set seed 8.
- Seed 4 is set by the transconductor imbalance (-75.9 dBc). Its load mismatch (-80.9 dBc) partly cancels it, which is why the whole die reads better than the imbalance alone. The mean offset adds -93.2 dBc.
- Every mechanism that sets these seeds passes the transconductor's common-mode IF current. The transconductor imbalance acts as an offset difference, not as a differential IF source, because it lies in phase with the offset difference and at right angles to the mean.
- The mean-offset path is carried mostly by the balun's differential product at the gates. Shorting it cut the mean's part from 27 to 11 ppm at seed 8 and from 22 to 9 ppm at seed 4. The rest (7 to 11 ppm) is within the numerical floor and was not resolved. The path is worth about -91 dBc at these seeds, 15 dB under their IM2.
- Holding the gates' IF moves IIP2 by at most 1.2 dB at seeds 3, 8 and 4. A high-pass ahead of the gates therefore does not reach +30 dBm at seed 3, and the common-mode product at the gates does not carry the offset difference's path. The common-mode IF current arises in the core itself, most likely as the transconductor's own second order. Current sinks that fix the sum of the two sides should block the paths that set all three seeds, which has not been simulated yet.

## Runs

Both runs ended without a failed simulation. The one-mechanism runs are from commit 68ac819 and the seed runs from commit e7da21d. The record and this note are from the commit that adds them.

```
signoff sim runs/decompose.toml decompose --corner tt_027C_1v80 --samples 0 --out build/decomp/nominal
signoff sim runs/decompose.toml decompose --corner tt_027C_1v80 --samples 8 -j 3 --out build/decomp/seeds
.venv/bin/python -m capsiro.decompose record --spec build/decomp/nominal/spec --out runs/decomposition.csv
.venv/bin/python -m capsiro.decompose record --spec build/decomp/seeds/spec --out runs/decomposition.csv --append
```

signoff numbers its samples from seed 1 with the default `--seed 0`, so `--samples 8` is the shortest run that reaches seed 8. The bench prints `probed = 0` at seeds 1, 2, 5, 6 and 7 and runs nothing there. `runs/decomposition.csv` holds every two-tone row with its IM2 phasor in ppm of the tone. The record command prints each mechanism's change and the superposition above.

Not run: the transconductor's degenerated imbalance and its degeneration mismatch as separate mechanisms, the remaining seeds, other corners, and the model.
