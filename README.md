# Capsiro

Capsiro is the I channel of a direct-conversion receive front end for UMTS band I (2110 to 2170 MHz) on SKY130. A cascode LNA, an active balun and a current-injection Gilbert mixer convert the 50 ohm RF input to a differential zero-IF output for the baseband filter. PMOS injection sources starve the switching quad of DC current, so the quad's flicker noise stays low while the transconductor keeps its gm. A resistively loaded LO buffer drives the quad, and cascoded mirrors fed from a 50 uA reference bias every block. Every device is 1.8 V MOS, with the kit's poly resistors and MIM capacitors. The Q channel is a second copy of the same netlist with its own LO.

```
rf o--[bondwire, pad]--[LNA]--[CS + CG balun]--[transconductor + PMOS injection + quad]--[loads]--o ifp, ifn
                                                                    ^
lo o--[50 ohm termination]--[LO buffer]-----------------------------+
iref o--[bias: cascoded mirrors and replicas]
gain o--[LNA low-gain steering, static]
```

## Results

Figures are the worst over the four locked corners (tt_027C_1v80, ss_m20C_1v70, ss_085C_1v70, ff_m20C_1v90) from `signoff run signoff/capsiro.toml`, the run that CI makes. Every bench simulates the mixer core as extracted from its layout (capacitance only) and the other blocks from their schematics, with estimated wire loads. The noise rows are estimates from .noise over 64 frozen LO phases, as ngspice has no periodic noise analysis.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Conversion gain at a 10 MHz IF, typical | 18 dB or more | 30.1 dB | tt_027C_1v80 | chain | extracted core, schematic rest |
| Conversion gain at a 10 MHz IF | 18 dB or more | 29.9 dB | ff_m20C_1v90 | chain | extracted core, schematic rest |
| S11, 2110 to 2170 MHz | -10 dB or less | -15.5 dB | ss_085C_1v70 | sparam | extracted core, schematic rest |
| Rollett K, 0.1 to 10 GHz | above 1 | 1169 | ss_m20C_1v70 | sparam | extracted core, schematic rest |
| \|delta\|, 0.1 to 10 GHz | below 1 | 0.982 | tt_027C_1v80 | sparam | extracted core, schematic rest |
| DSB noise figure at a 1 MHz IF | 7 dB or less | 4.76 dB | ss_085C_1v70 | noise | extracted core, schematic rest, estimate |
| Noise at 100 kHz over noise at 2 MHz | 6 dB or less | 0.55 dB | ss_085C_1v70 | noise | extracted core, schematic rest, estimate |
| Power at 1.8 V and 27 C | 40 mW or less | 20.7 mW | tt_027C_1v80 | chain | extracted core, schematic rest |
| IIP3, tones at LO+1.0 and LO+1.2 MHz | -22 dBm or more | not measured | | model_iip3 | the model is not built |
| Model gain against transistors | within 1 dB | not measured | | model_gain | the model is not built |

The mixer core's own configuration, `signoff run signoff/mixer_core.toml`, passes DRC (KLayout and Magic), LVS and the locked conversion gain with the core extracted and the rest of the chain as schematic (29.9 dB worst, ff_m20C_1v90). Its planted fault, a quad drain strapped to the wrong output, is caught by LVS.

The chain bench also holds the mixer's own operating rows, at the four corners and over ten fixed mismatch seeds at tt and at ss_085C_1v70 (same run, extracted core):

| Row | Bound | Worst over the corners | Worst over the seeds |
|---|---|---|---|
| Quad current a side | 0.49 to 0.63 mA | 0.531 mA (ss_085C_1v70), 0.625 mA (ff_m20C_1v90) | 0.491 mA (ss_085C_1v70), 0.613 mA (tt_027C_1v80) |
| Follow margin of the quad's source node | 1.2 or more | 1.40 (ss_085C_1v70) | 1.30 (ss_085C_1v70) |
| Transconductor saturation margin over the LO period | 50 mV or more | 96 mV (ss_085C_1v70) | 67 mV (ss_085C_1v70) |

The quad's source node holds 113 to 128 fF over the corners (`c_node_ff`), of which the drawn wiring is 32 fF on `sp` and 32 fF on `sn`, well over the 12 fF that the plan set aside (`signoff/pending`). A 0.1 pF capacitor across the quad gates slows the LO edges so that the node still follows them, for about 0.8 dB of conversion gain. The lowest quad current over the seeds clears its bound by only 1 uA, so the quad current's mismatch is the tightest figure of the design.

Over the ten seeds at tt the transistor chain's IIP2, from two tones of -45 dBm at LO+10 and LO+12 MHz, ranges from 19.6 to 38.2 dBm (`runs/mismatch.md`, `make corners`, extracted core). The IIP2 row itself is judged on the model, which is not built yet.

The flicker estimate rests on the kit's flicker model of nfet_01v8_lvt, which the quad uses. That model gives about 20 dB less gate-referred flicker at 1 MHz than nfet_01v8 of the same size and current. With nfet_01v8 in the quad and the first front end, the noise figure estimate was 9.8 dB at ss_085C_1v70 and the flicker rise 7.5 dB at tt (see `doc/failures.md`).

The drawn core, 52 by 100 um, from `make layout` (`layout/mixer_core.py`):

![mixer core layout](doc/mixer_core.png)

## Blocks

| Block | Ports | Function | Current |
|---|---|---|---|
| `coil` | a b vss | lumped coil, series R for a Q of 8 at 2.14 GHz, 10 fF per nH at each end | |
| `rf_pad` | pin die vss | 1.5 nH bondwire and 150 fF pad, both at a Q of 8 | |
| `lna` | in out gain vbn vcas vdd vss | inductively degenerated cascode, 9 nH Lg and 0.7 nH Ls, low-gain steering cascode | 3.0 mA |
| `balun` | in outp outn vbcs vbcg vbtc vdd vss | cascoded common-source and common-gate halves, MIM-coupled to the transconductor gates | 2.1 mA |
| `mixer_core` | rfp rfn lop lon ifp ifn vbinj vbinjc vdd vss | degenerated transconductor, cascoded PMOS injection, low-threshold quad | 3.1 mA |
| `mixer_load` | ifp ifn vdd | two 900 ohm poly loads | |
| `lo_buffer` | lo lop lon vblo vbtail vdd vss | NMOS pair with poly loads, one gate AC-grounded, 50 ohm termination, 0.1 pF across the outputs | 2.5 mA |
| `bias` | iref vbn vcas vbcs vbcg vbtc vbinj vbinjc vblo vbtail vdd vss | cascoded mirrors, transconductor and injection replicas | 0.8 mA |
| `capsiro_i` | rf lo iref gain ifp ifn vdd vss | the top level | |

The gain pin at VDD selects high gain, in which every row is measured. The LO input is DC-coupled to the buffer, so the application must AC-couple it. The outputs expect the baseband filter's 1 pF.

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
| `make corners` | runs the chain, sparam and noise benches at the four corners, the chain over ten mismatch seeds, and the mismatch and two-tone benches at each seed, whose figures it writes to `runs/mismatch.md` |
| `make crossings` | runs the same benches at four further corners, outside CI (`runs/crossings.md`) |
| `make test` | runs the pytest cases, then `signoff run signoff/mixer_core.toml` and `signoff run signoff/capsiro.toml` |

CI runs `.ci/run`, which installs what it needs, builds the tables and runs `make test`.

Capsiro has no clocked logic, because the gain pin drives one static inverter inside the LNA, so no logic bench or synthesis flow applies.

## Open items

`signoff/pending` lists what is still open: the Verilog-A model and its benches, the datasheet, the model fault, the source node's wiring against its budget, and one listed miss of the noise bench. That miss is the known-answer case of the quad's offset transfer, whose premise does not hold while the source node follows the LO (`doc/design_review.rst`).

## Documents

- `doc/design_review.rst`: the review of the plan and the bench or row that covers each case
- `doc/failures.md`: each design failure, its cause and its fix
- `runs/crossings.md`: the crossing runs
- `runs/mismatch.md`: the mismatch figures and the two-tone IM2 at each of the ten seeds
