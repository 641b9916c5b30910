# Cheaper model build

Each model bench builds the Verilog-A model itself from decks of the whole `capsiro_i` at its corner and seed, so a CI run holds 22 builds. We cut the block sweeps of `capsiro/blocks.py` to the points that the parameters need, and the model's own compression sweep to the levels about its 1 dB point. All figures below are from the extracted mixer core (capacitance only) with the other blocks from their schematics, and the model figures are from the model built on those decks.

## What was cut

- The held-LO pin is searched in three sweeps in place of the 10 mV sweep over the whole pin range and the 0.5 mV sweep over the crossing: 100 mV over the whole range, 10 mV over the stretch where the LO differential passes the core map's swing (0.4 V), and 2 mV over the pairs' transition. The 2 mV sweep serves the tanh fits, and the 10 mV one the core map's levels and the Vk law's span, as the old 10 mV sweep did.
- Each pair's offset is now its crossing, the differential at which its currents are equal, read from a cubic through the four points about the sign change. Only Vk is fitted with the offset held there. A fitted offset follows where the points happen to fall, by 0.02 mV at tt even at 0.5 mV of pin, because the quad law is sharper than tanh. The crossing moves 0.002 mV between a 0.5 and a 2 mV pin step.
- The Vk law takes four current ratios (0.1, 0.35, 1 and 2 times the bias) in place of eight, over the pin levels where |k| at the bias is under 0.97, widened by 5 mV rather than 10 mV. The 2 mV pin step stays, because a 4 mV step moved `quad_vk_power` by 3% at tt.
- The core map keeps its eleven LO levels at 20 mV of gate step in place of 10 mV. Six levels moved the map's IIP3 by 1.2 dB at tt. The side-current sweep at the crossing steps 40 mV in place of 10 mV.
- The held deck's laws step 10 mV (LNA and balun) and 20 mV (transconductor, over 0.44 V in place of 0.6 V, which still reaches the quad side's cut-off near 0.34 V), and the driven balun law takes 8 steps each way in place of 32.
- The LO transient settles 5 ns and records 5 LO periods in place of 10 ns and 20 periods. The LO fundamental at the quad gates then reads 5e-4 high.
- `model_iip2` builds without the core map's levels, because the second-order products do not depend on the transconductor's a3. Its card carries the a3 of the transconductor's own law, and `core_iip3_v`, `law_iip3_v` and `tc_g3_core_scale` are not measured.
- `model_gain` runs its transistor transient over the chain bench's window (`chainbench.SETTLE`, `WINDOW` and `STEP`: 40 ns, one IF period of 100 ns, 10 ps) in place of 200 ns and 200 ns.
- The model's compression sweep runs the reference at -45 dBm and a probe at -33 dBm, then predicts the 1 dB point from the drop and runs only the 1 dB levels that lead to the two about it. The point is read between the same two levels as on a sweep of every level, so the figure does not move.

Every fit keeps its own check (law residual, tanh miss, clip, Vk law, bandpass and sweep length), and the limits are unchanged.

## CPU time

`cpu_s` is each bench's own processor time with that of its ngspice runs (`capsiro/cputime.py`), on the shared 8-core machine at tt_027C_1v80. The build is `blocks.measure` alone, timed by a script around `modelbench.build` at seed 1 at tt.

| Run | Before (s) | After (s) |
|---|---|---|
| `model_gain` | 496.3 | 174.7 |
| `model_iip3` | 448.3 | 202.9 |
| `model_p1db` | about 600, from its parts | 219.4 |
| build alone, seed 1 | 352.7 | 125.1 |
| model compression sweep alone, seed 1 | 218.6 | 52.8 |

`model_p1db` was not run as a bench before the cut. Its figure is the build of `model_iip3` less that bench's two-tone runs (about 370 s) and the full compression sweep on the same card (228 s). The sweep now runs five levels at tt (-45, -33, -25, -24 and -23 dBm) where it ran 22. The model's two-tone runs of `model_iip3` (two records of 5 us at fixed 2 ps steps, about 76 s) were not touched, so that bench stays at about 3.4 CPU-minutes. The same decks took 20% to 30% longer in one run than in another under the other workers' load, so the times hold to about that.

## Figures at tt

Model figures are from the benches (`signoff sim signoff/capsiro.toml model_gain|model_iip3|model_p1db --corner tt_027C_1v80 --samples 0`), the chain gain is the transistors' (extracted core) in `model_gain`.

| Figure | Before | After | Change |
|---|---|---|---|
| Model gain at a 10 MHz IF (dB) | 30.525 | 30.516 | -0.009 |
| Transistor gain at a 10 MHz IF (dB) | 30.489 | 30.489 | 0.000 |
| Model gain less transistors (dB) | 0.036 | 0.027 | -0.009 |
| Hand gain from the card (dB) | 30.538 | 30.528 | -0.010 |
| Model IIP3 at -50 dBm a tone (dBm) | -14.664 | -14.662 | +0.002 |
| Model IIP3 at -56 dBm a tone (dBm) | -14.623 | -14.619 | +0.004 |
| IM3 slope (dB per dB) | 3.013 | 3.013 | 0.000 |
| Model P1dB (dBm) | -24.076 | -24.074 | +0.002 |

The parameters that moved by more than 0.01% (`blocks.md` of the same builds):

| Parameter | Before | After | Change |
|---|---|---|---|
| `tc_g3_p_a_per_v3`, `tc_g3_n_a_per_v3` (A/V3) | -0.016050 | -0.016023 | -0.17% |
| `clip_width_a` (A) | 2.5772e-05 | 2.5415e-05 | -1.39% |
| `quad_vk_12_v`, `quad_vk_34_v` (V) | 0.12875 | 0.12897 | +0.17% |
| `quad_offset_12_v`, `quad_offset_34_v` (mV) | -0.0137 | -0.0000 | +0.014 mV |
| `quad_beta_12`, `quad_beta_34` | 0.35024 | 0.34753 | -0.77% |
| `quad_vk_sub_v` (V) | 0.081219 | 0.081137 | -0.10% |
| `quad_vk_power` | 0.91928 | 0.92127 | +0.22% |
| `core_iip3_v` (V) | 1.2124 | 1.2128 | +0.03% |
| `law_iip3_v` (V) | 2.0054 | 1.9959 | -0.47% |
| `tc_g3_core_scale` | 2.7652 | 2.7405 | -0.89% |
| `lo_diff_1_v` (V) | 0.30217 | 0.30231 | +0.05% |
| `lo_diff_3_v` (V) | 0.023287 | 0.023299 | +0.05% |
| `lo_cm_2_v` (V) | 0.0090795 | 0.0090898 | +0.11% |

The fit-quality figures `quad_fit_error` (0.0218 to 0.0198) and `quad_vk_law_error` (0.0032 to 0.0026) moved with the points fitted. Every other parameter is within 0.01%.

## Figures at seed 1

At mismatch seed 1 at tt the decks were run by a script around `modelbench.build` with signoff's header for that seed (section `tt_mm`, `.option seed=1`), and the model figures were taken on the card as the benches take them.

| Figure | Before | After | Change |
|---|---|---|---|
| Model gain at a 10 MHz IF (dB) | 30.4820 | 30.4819 | 0.000 |
| Model IIP3 at -50 dBm a tone (dBm) | -14.885 | -14.883 | +0.002 |
| IM3 slope (dB per dB) | 2.953 | 2.952 | -0.001 |
| Model P1dB (dBm) | -24.314 | -24.312 | +0.001 |
| Model IIP2 at -50 dBm a tone (dBm) | 41.52 | 41.47 | -0.06 |
| IM2 slope (dB per dB) | 1.16 | 1.17 | +0.01 |
| Model output offset (mV) | -5.833 | -5.833 | 0.000 |
| q1/q2 offset (mV) | -5.1418 | -5.1444 | -0.0026 |
| q3/q4 offset (mV) | -0.9390 | -0.9390 | 0.0000 |
| Vk of q1/q2 (mV) | 127.34 | 127.25 | -0.07% |
| Vk of q3/q4 (mV) | 128.13 | 128.12 | -0.01% |
| Transconductor gm imbalance (%) | 0.0476 | 0.0475 | -0.0002 |
| Load mismatch (%) | 2.174 | 2.174 | 0.000 |

The IM2 slope misses its 2 dB per dB check at this seed both before and after, so `model_iip2` prints no IIP2 there. The build without the core map, which `model_iip2` now runs, gives the same card but for the transconductor's a3 and reads 41.46 dBm of IIP2 (slope 1.17) and -5.833 mV of output offset, against 41.47 dBm and -5.833 mV on the full build.

The parameters that moved by more than 0.1% at seed 1 were the transconductor's a2 (-0.42% on side p, +0.53% on side n), because the 20 mV step puts the edge of its fit span at 60 mV of each gate in place of 65 mV, `clip_width_a` (+0.33%), `quad_beta_12` and `_34` (+0.55%, +0.35%), `quad_vk_sub_v` (-0.27%), `quad_vk_power` (-0.18%), `law_iip3_v` (-1.58%) and with it `tc_g3_core_scale` (-3.3%), whose product, the carded a3, moved 0.15% on side p and 0.11% on side n.

## Planted fault

With `tests/faults/balun_bias_width.patch` applied to a copy of the tree, `model_iip3` at tt reads -24.66 dBm (slope 2.96), under the -22 dBm limit, so the cheap build still fails `iip3` on that fault.

## Commands

- `signoff sim signoff/capsiro.toml model_gain --corner tt_027C_1v80 --samples 0 --out DIR`, and the same for `model_iip3` and `model_p1db`, before and after the cut.
- The seed-1 builds and the replayed cards ran `modelbench.build` and the figures of `capsiro.model` from a script outside the tree, with the benches' environment (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`).
