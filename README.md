# Capsiro

Capsiro is the I channel of a direct-conversion receive front end for UMTS band I (2110 to 2170 MHz) on SKY130. A cascode LNA, an active balun and a current-injection Gilbert mixer convert the 50 ohm RF input to a differential zero-IF output for the baseband filter. PMOS injection sources starve the switching quad of DC current, so the quad's flicker noise stays low while the transconductor keeps its gm. NMOS sinks at the transconductor sources, with the degeneration between them, fix the sum of each side's current, so the transconductor's second-order common mode does not reach the quad. A two-stage limiting LO buffer drives the quad with edges set by its tail current into the quad gates' capacitance, so the crossing slope holds over 10 dB of LO drive, and cascoded mirrors fed from a 50 uA reference bias every block. Every device is 1.8 V MOS, with the kit's poly resistors and MIM capacitors. The Q channel is a second copy of the same netlist with its own LO.

```
rf o--[bondwire, pad]--[LNA]--[CS + CG balun]--[65 MHz high-pass]--[transconductor + sinks + PMOS injection + quad]--[loads]--o ifp, ifn
                                                                    ^
lo o--[50 ohm termination]--[LO buffer]-----------------------------+
iref o--[bias: cascoded mirrors and replicas]
gain o--[LNA low-gain steering, static]
```

## Results

Figures are the worst over the four locked corners (tt_027C_1v80, ss_m20C_1v70, ss_085C_1v70, ff_m20C_1v90) from `signoff run signoff/capsiro.toml` as `.ci/run` made it on a fresh clone of commit a5ec49e with an empty HOME, the run that `doc/datasheet.md` names. Every transistor bench simulates the mixer core as extracted from its layout (capacitance only) and the other blocks from their schematics, with estimated wire loads. The model rows are judged on the Verilog-A model, which each model bench builds at its corner from sweeps of those same netlists. The noise rows are estimates from .noise over 64 frozen LO phases, as ngspice has no periodic noise analysis.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Conversion gain at a 10 MHz IF, typical | 18 dB or more | 30.5 dB | tt_027C_1v80 | chain | extracted core, schematic rest |
| Conversion gain at a 10 MHz IF | 18 dB or more | 30.1 dB | ff_m20C_1v90 | chain | extracted core, schematic rest |
| S11, 2110 to 2170 MHz | -10 dB or less | -17.3 dB | ss_085C_1v70 | sparam | extracted core, schematic rest |
| Rollett K, 0.1 to 10 GHz | above 1 | 1353 | ss_m20C_1v70 | sparam | extracted core, schematic rest |
| \|delta\|, 0.1 to 10 GHz | below 1 | 0.959 | ss_085C_1v70 | sparam | extracted core, schematic rest |
| DSB noise figure at a 1 MHz IF | 7 dB or less | 5.86 dB | ss_085C_1v70 | noise | extracted core, schematic rest, estimate |
| Noise at 100 kHz over noise at 2 MHz | 6 dB or less | 0.80 dB | ss_085C_1v70 | noise | extracted core, schematic rest, estimate |
| Power at 1.8 V and 27 C | 40 mW or less | 21.5 mW | tt_027C_1v80 | chain | extracted core, schematic rest |
| IIP3, tones at LO+1.0 and LO+1.2 MHz | -22 dBm or more | -15.9 dBm | ss_m20C_1v70 | model_iip3 | model |
| Model gain against transistors at a 10 MHz IF | within 1 dB | 0.20 dB | ff_m20C_1v90 | model_gain | model, and extracted core with schematic rest |
| IIP2 over ten seeds, stretch | +30 dBm or more | not measured: the model's IM2 fails its slope check | tt_027C_1v80 | model_iip2 | model |
| Input P1dB, stretch | -32 dBm or more | -25.6 dBm | ss_m20C_1v70 | model_p1db | model |

The gain pin and the LO drive have own rows, all met in the same run. One chain bench runs the nominal transient beside the low-gain and LO-drive transients of the same die and prints their differences:

| Row | Bound | Worst | Where | Bench |
|---|---|---|---|---|
| Gain step, high gain less low gain | 15 dB or more | 15.68 dB (15.68 to 15.80) | tt_027C_1v80 | chain |
| S11 in low gain | -10 dB or less | -19.4 dB | ss_085C_1v70 | sparam_low |
| K and \|delta\| in low gain | above 1, below 1 | 50610, 0.959 | ss_m20C_1v70, ss_085C_1v70 | sparam_low |
| IIP3 in low gain less high gain, transistors | 6 dB or more, tt | 11.43 dB (-4.77 against -16.21 dBm) | tt_027C_1v80 | linearity |
| Gain at -5 dBm of LO less 0 dBm | within 1 dB | 0.28 dB (-0.28 signed) | ss_085C_1v70 | chain |
| Gain at +5 dBm of LO less 0 dBm | within 1 dB | 0.03 dB (+0.03 signed) | ss_085C_1v70 | chain |
| Follow margin at +5 dBm of LO | 1.2 or more, ff | 1.74 | ff_m20C_1v90 | chain |
| Same, ten seeds | 1.2 or more, ss_085C_1v70 | 1.60 | ss_085C_1v70 seed 7 | operating_lo_high |
| Balun output balance in band | 2 dB or less | 1.10 dB | ss_085C_1v70 | sparam |

The low-gain state reads 14.4 to 17.1 dB of conversion gain over the corners, and M1's current rises with `mid` in it, which shows as 0.48 mW more supply power at tt (22.00 against 21.51 mW, `chain`). The steering device costs high gain 0.90 dB at tt and the noise estimate 0.73 dB at ss_085C_1v70 (5.75 against 5.02 dB on the runs at 4a06962 and 7a15302). In low gain the DSB noise estimate is 17.2 dB at tt, with 14.8 dB of conversion gain and a front-end noise figure of 11.7 dB: a seventh of M1's current reaches the balun, so the mixer's noise is referred through 15.7 dB less gain (`noise_low` bench, `runs/curves`).

The balun balance row watches what the sinks rely on, a gate drive in antiphase. Its planted fault, the balun bias slip, puts the outputs about 30 dB apart (`sparam`, signoff sim at the four corners on a patched copy), and also moves the model's IIP3 to -24.7 dBm at tt (`model_iip3` on the patched copy, extracted core).

The mixer core's own configuration, `signoff run signoff/mixer_core.toml`, passes DRC (KLayout and Magic), LVS and the locked conversion gain with the core extracted and the rest of the chain as schematic (same fresh-clone run). Its planted fault, a quad drain strapped to the wrong output, is caught by LVS.

The mixer's own operating rows are judged at the four corners on the chain bench, and over ten fixed mismatch seeds on the `operating` bench, a 50 ns transient from the operating point (same run, extracted core). The quad current's bounds run their seeds where each is tightest, the lower at ss_m20C_1v70 and the upper at ff_m20C_1v90, beside tt and ss_085C_1v70:

| Row | Bound | Worst over the corners | Worst over the seeds |
|---|---|---|---|
| Quad current a side | 0.49 to 0.63 mA | 0.535 mA (ss_m20C_1v70), 0.583 mA (ff_m20C_1v90) | 0.504 mA (ss_m20C_1v70 seed 9), 0.617 mA (ff_m20C_1v90 seed 10) |
| Follow margin of the quad's source node | 1.2 or more | 1.85 (ff_m20C_1v90) | 1.64 (ss_085C_1v70 seed 7) |
| Transconductor saturation margin over the LO period | 50 mV or more | 129 mV (ss_085C_1v70) | 80 mV (ss_085C_1v70 seed 7) |
| Sink saturation margin over the LO period | 50 mV or more | 77 mV (ff_m20C_1v90) | 72 mV (tt_027C_1v80 seed 6) |

Two NMOS sinks of 1.5 mA, one at each transconductor source, fix the sum of each side's current, and the 240 ohm degeneration between the sources carries no DC. The sinks and the PMOS injection are both mirrors of the 50 uA reference, so the quad current is their difference with no replica of the transconductor in between, and it holds 0.535 to 0.583 mA over the corners. The injection replica is trimmed so that the seeds at the cold corners sit as far inside both bounds (14 and 13 uA). The sinks need about 0.2 V at the transconductor sources, which the LO buffer returns by holding the quad gates' common mode high enough.

The quad's source node holds 110 to 126 fF over the corners (`c_node_ff`), of which the drawn wiring is 30.3 fF on `sp` and 29.0 fF on `sn` (extracted at ss_085C_1v70), against the 12 fF that the plan set aside (`signoff/pending`). The LO buffer's 0.45 pF from each quad gate to ground slows the edges so that the node follows them.

The LO buffer holds the quad gates' crossing slope over the LO drive. A pre-amplifier pair of 0.5 mA, one gate on AC ground, limits from about -4 dBm of available LO and drives a 2 mA limiter, whose 280 ohm loads and 0.45 pF from each gate to ground make each edge a ramp of the tail current into the gate node. The crossing slope moves 4% from -5 to +5 dBm at tt (short transients of the chain netlist outside the benches, extracted core, `doc/failures.md`). The gain over LO drive in both gain states is recorded in `runs/curves`.

The transistor IIP2 does not reach +30 dBm at every seed. With two tones of -45 dBm at LO+10 and LO+12 MHz it reads 26.4 to 43.2 dBm over the ten seeds at tt, with seed 1 at 26.4 dBm and seed 10 at 29.6 dBm under +30 dBm (`runs/mismatch.md`, `make corners` at 3e36712, extracted core). The same record holds the noise estimate at each seed: 4.80 to 5.67 dB of DSB noise figure and a flicker rise of 0.49 to 3.94 dB, worst at seed 5, whose q3/q4 offset (5.6 mV) is the largest. The mechanisms are the source nodes' charge at each crossing, which turns the difference of the two quad pairs' offsets into IM2, the loads' mismatch, which converts the output's common-mode IM2, and the common mode that the sinks' finite output resistance leaves. The model carries none of them yet, so the stretch row gets no figure (`signoff/pending`).

The flicker estimate rests on the kit's flicker model of nfet_01v8_lvt, which the quad uses. That model gives about 20 dB less gate-referred flicker at 1 MHz than nfet_01v8 of the same size and current. With nfet_01v8 in the quad and the first front end, the noise figure estimate was 9.8 dB at ss_085C_1v70 and the flicker rise 7.5 dB at tt (see `doc/failures.md`).

The drawn core, 65.6 by 103.8 um, from `make layout` (`layout/mixer_core.py`). The quad's fingers are 3 um and contacted at both ends (17 ohm of gate a device at typical), each resistor head has two rows of contacts on the body's edge (16 to 18 ohm a head in an rc extraction, 2.7% of its unit), the cascodes sit beside the quad, and every port leaves on the cell's edge:

![mixer core layout](doc/mixer_core.png)

## Model

The continuous-time model (`model/capsiro_model.va`, Verilog-A compiled by OpenVAF) carries the linearity rows and the records too long for transistors. It reads like the block equations:

- The pad and input network, the LNA's output network and the balun's coupling are each a bandpass fitted to the `.ac` transfer of the whole chain at the corner, so the devices' capacitances stay in the model.
- M1, the balun and each transconductor side carry a cubic law from DC sweeps of the real block, the LNA's and balun's scaled to their own a1. The transconductor's a3 is scaled so that the model's core law meets the IIP3 of a DC map of the whole core over the LO swing (`tc_g3_core_scale`), and its whole law by how much more of the gate voltage reaches the channel at 2.15 GHz than in DC (`tc_rf_scale`), because the sinks' drains bypass part of the degeneration at RF.
- Each quad source node is a linear capacitance and conductance from `.op`, and the side current is clipped at zero by a smooth function, which is where the starved quad compresses.
- Each quad pair switches by tanh((v - offset) / Vk). Vk follows the side current as floor + (Vk at the bias - floor) x (I / I_bias)^power, which stays finite at cut-off, with the floor and power fitted from held-LO sweeps that set the side from 0.1 to 2 times its bias.
- The LO enters as its measured differential and common-mode waveform at the quad gates, and the loads at their values at the corner.

`capsiro/blocks.py` makes every parameter from decks of the whole `capsiro_i` at the corner and seed of the run, and prints them with their units (`blocks.md` in the run folder). Benches share no results, so each model bench (`model_gain`, `model_iip3`, `model_p1db`, `model_iip2` and `linearity`) sweeps the blocks in its own run folder, compiles the model and runs it, and `model_gain` also runs the transistor chain itself. The build finds each pair's crossing by a 100, 10 and 2 mV search of the held LO pin, takes the pair's offset at its crossing and fits only Vk there, and `model_iip2` leaves out the core map, which only sets the third order (`runs/model_cut.md`). `make model` writes the card at typical to `build/model/capsiro_card.spice`, records its parameters in `runs/model/blocks.md` and its two-tone output in `runs/model/twotone.csv`.

At tt_027C_1v80 the model is held to the transistor chain under the same stimuli (`linearity` bench, same run). Its own rows bound the IIP3 and P1dB differences at 2 dB on either side, and the figures at the transconductor gates are printed beside them:

| Figure | Transistors (extracted core) | Model | Model less transistors |
|---|---|---|---|
| Gain at a 10 MHz IF, -45 dBm | 30.53 dB | 30.56 dB | +0.03 dB |
| IIP3, two tones of -45 dBm at LO+10 and LO+12 MHz | -16.21 dBm | -14.55 dBm | +1.66 dB |
| IIP3 at the transconductor gates, same tones | -6.39 dBm | -10.61 dBm | -4.23 dB |
| Input P1dB, one tone at LO+10 MHz | -25.42 dBm | -24.09 dBm | +1.33 dB |

The model's IIP3 bench takes two levels of -56 and -50 dBm a tone, 6 dB apart, and fails unless the third-order products rise 3 dB per dB within 0.5 dB. The IIP2 bench uses the same tones and levels with a 2 dB per dB check, and prints the model's DC output offset beside the chain's at each seed. At eight of the ten seeds in that run the model's IM2 at the specification's tones does not rise 2 dB per dB between the two levels (0.33 to 5.97 dB per dB), so the bench gives no figure there, and the two seeds that pass read 44.7 and 46.7 dBm (`signoff/pending`). The model runs at fixed 2 ps steps and reltol 1e-9. With the steps fixed, a card with every polynomial term at zero put the third IF harmonic at -147 dBc, where the step control had put it at -75 dBc (`doc/failures.md`).

The planted faults are `tests/faults/lna_source_coil.patch`, a dropped decimal point in the LNA's source coil, which fails `s11`, and `tests/faults/balun_bias_width.patch`, the bias block's source for the balun's common-gate replica entered at a tenth of its width. The second starves the common-gate half, and the model, which takes the balun's law from a sweep of that balun, reads an IIP3 of -26.8 to -25.3 dBm over the corners, failing `iip3`.

## Blocks

| Block | Ports | Function | Current |
|---|---|---|---|
| `coil` | a b vss | lumped coil, series R for a Q of 8 at 2.14 GHz, 10 fF per nH at each end | |
| `rf_pad` | pin die vss | 1.5 nH bondwire and 150 fF pad, both at a Q of 8 | |
| `lna` | in out gain vbn vcas vdd vss | inductively degenerated cascode, 9 nH Lg and 0.7 nH Ls, steering cascode six times M2 for the low-gain state | 3.0 mA |
| `balun` | in outp outn vbcs vbcg vbtc vdd vss | cascoded common-source and common-gate halves, coupled to the transconductor gates through 1 pF into 2.5 kohm (65 MHz) | 2.1 mA |
| `mixer_core` | rfp rfn lop lon ifp ifn vbinj vbinjc vbsink vdd vss | transconductor on two NMOS sinks with 240 ohm between its sources, cascoded PMOS injection, low-threshold quad | 3.0 mA |
| `mixer_load` | ifp ifn vdd | two 900 ohm poly loads | |
| `lo_buffer` | lo lop lon vblo vbtail vdd vss | 50 ohm termination, NMOS pre-amplifier (0.5 mA, one gate AC-grounded) into an NMOS limiter (2 mA, 280 ohm poly loads), 0.45 pF MIM from each output to ground | 2.5 mA |
| `bias` | iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vbsink vblo vbtail vdd vss | cascoded mirrors, transconductor, sink and injection replicas, the sinks and the injection both mirrors of iref | 1.1 mA |
| `capsiro_i` | rf lo iref gain ifp ifn vdd vss | the top level | |

The gain pin at VDD selects high gain, in which every row of the specification is measured. At 0 V the static inverter lifts the steering cascode's gate to the cascode bias, and the steering device, six times M2, takes six sevenths of M1's current to the supply; 21 pF on its gate holds it against `mid` at RF. The LO input is DC-coupled to the buffer, so the application must AC-couple it. The outputs expect the baseband filter's 1 pF.

## Sign-off

The project needs `signoff`, the sign-off command, which is installed with the machine. Only a run whose last line is SIGNOFF PASS is signed off. While the rows and parts in `signoff/pending` stay open, the run ends SIGNOFF OPEN.

## Set-up

`make typ` and `make test` work on a fresh clone: each builds the Python environment (numpy, scipy, scikit-rf, pytest, gdstk, matplotlib) and the drawn core's GDS when they are missing. The targets are:

| Target | What it does |
|---|---|
| `make tables` | sweeps nfet_01v8, pfet_01v8 and their low-threshold versions in ngspice and writes gm/ID, fT and current-density tables under `build/tables` |
| `make venv` | builds the Python environment in `.venv` |
| `make layout` | draws the mixer core into `build/gds/mixer_core.gds` and redraws `doc/mixer_core.png` |
| `make sizing` | prints each device group's width from its operating point beside the netlist's width |
| `make typ` | runs the chain bench at typical and prints its rows |
| `make corners` | runs the chain, sparam and noise benches at the four corners, the operating benches over ten mismatch seeds at their corners, and the mismatch, two-tone and noise benches at each seed at tt, whose figures it writes to `runs/mismatch.md` (`JOBS` sets the parallel runs, 4 by default) |
| `make crossings` | runs the same benches at four further corners, outside CI (`runs/crossings.md`) |
| `make model` | sweeps the blocks at typical, writes the model card to `build/model/capsiro_card.spice`, compiles the model with OpenVAF, and records the parameters and the model's two-tone output under `runs/model` |
| `make iip2-long` | runs 10 us two-tone records on the model at each of the ten seeds and two tone levels, and writes every result, failed seeds too, to `runs/iip2_long.md` |
| `make iip2-agreement` | runs the transistor two-tone and the model under the same stimulus at each of the ten seeds and prints the IIP2 of both and their difference |
| `make curves` | runs the recorded transistor curves at typical (gain over the IF, the band and the LO drive, the gain pin, S11 and the output noise density) into `runs/curves` |
| `make datasheet` | writes `doc/datasheet.md` and its curves from one signoff run (`RUN=build/signoff/capsiro` by default) and the recorded runs |
| `make test` | runs the pytest cases, then `signoff run signoff/mixer_core.toml` and `signoff run signoff/capsiro.toml` |

CI runs `.ci/run`, which installs what it needs, builds the tables and runs `make test`. OpenVAF, like `signoff`, comes with the machine, and CI fails when it is missing. `make test` prints each configuration's processor time and a table of every bench's CPU time summed over its runs, and `.ci/run` prints the processor time of the whole run. The run must stay under 200 CPU-minutes so that a 2-core machine finishes it within CI's 120 minutes. On a fresh clone at a5ec49e with an empty HOME and nothing else running, `.ci/run` took 197.7 CPU-minutes and 46.1 minutes on 8 cores, over the 30 minutes that CI aims at: `signoff/capsiro.toml` 40 minutes (the model's ten IIP2 seeds 42.7 CPU-minutes, `linearity` 25.0, `noise` 23.2, `chain` 19.3, the seed rows 24.4, the three model benches at the corners 50.8), `signoff/mixer_core.toml` 1.6 minutes, and pytest 3.9 minutes. A bench runs one simulation at a time, so the linearity bench, which starts last, sets the tail (`runs/run_cost.md`).

Capsiro has no clocked logic, because the gain pin drives one static inverter inside the LNA, so no logic bench or synthesis flow applies.

## Open items

`signoff/pending` lists what is still open:
- the transistor IIP2 of +30 dBm at every seed, with its best figure, its attempts and the mechanisms behind it, the model's IM2 mechanisms that are not carried yet, and the row that holds the model's IIP2 within 3 dB of the transistors' at each seed, whose bench (`make iip2-agreement`) is kept out of CI for its cost;
- the source node's wiring against its budget, with its attempts, and the drawn core's heads and gate resistance, which only an rc extraction outside the benches shows;
- the blocks that are not drawn yet (LNA, balun, LO buffer, bias and loads);
- the sinks' saturation margin at the fast and hot crossing corner (44.8 mV against the own 50 mV bound);
- CI's duration, 46 minutes on 8 cores against the 30 that CI aims at, and its processor time of 197.7 CPU-minutes, within 2% of the 200 that a 2-core machine allows;
- one listed miss of the noise bench, the known-answer case of the quad's offset transfer, whose premise does not hold while the source node follows the LO (`doc/design_review.rst`), and its second known answer, the transfer's scaling with the crossing slope, which is met but no longer exercised, because the limiting LO buffer holds the slope when the drive rises.

## Documents

- `doc/design_review.rst`: the review of the plan and the bench or row that covers each case
- `doc/failures.md`: each design failure, its cause and its fix
- `runs/crossings.md`: the crossing runs
- `runs/mismatch.md`: the mismatch figures, the two-tone IM2 and the noise estimate at each of the ten seeds
- `runs/decomposition.md`: the IM2 of the first revision's core split into its mechanisms at seeds 3, 8 and 4
- `doc/datasheet.md`: the datasheet, from one named signoff run and the recorded runs
- `runs/curves.md`: the recorded transistor curves at typical
- `runs/iip2_long.md`: the long IIP2 records on the model at each seed
- `runs/model/`: the block parameters of the model at typical and its two-tone output
- `runs/run_cost.md`, `runs/model_cut.md` and `runs/noise_cut.md`: the CPU time of the benches and each shortened bench's figures against the long one's
