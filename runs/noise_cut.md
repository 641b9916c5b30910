# Noise bench cut

The noise bench (`capsiro/noisebench.py`) estimates the DSB noise figure and the flicker rise from 64 frozen LO phases, each an `.op` and a `.noise`, with the quad's flicker referred through offset transfers from LO transients, the front end's noise factor from `.noise` at RF and the conversion gain from a transient with the RF tone on. It runs at four corners, so its cost counts four times in CI. We cut one run at tt from 950 to about 300 CPU-seconds by shortening the decks that only had to settle or to resolve a curve, and kept every deck's analysis and every printed figure.

## What was cut

Each deck runs in its own ngspice on one thread. The seconds are each deck's wall time on one core (from its deck and log files) in the `signoff sim` runs at tt nominal, and `cpu_s` is the whole bench's processor time as it prints it. Other work shared the machine, so the same cut bench printed `cpu_s` of 257, 297 and 332 s in three runs at tt. The table takes the middle one.

| Deck | Before | After | Before, s | After, s |
|---|---|---|---|---|
| `if_gain` | RF at LO+1 MHz, 200 ns from `.op` and one 1 us IF period, 5 ps step, 20 ps largest | RF at 2150 MHz (10 MHz IF), 40 ns from `.op` and one 100 ns IF period at 10 ps, as the chain bench | 233 | 51 |
| `lo_transient` | 200 ns from `.op` and 9 LO periods at 5 ps | 20 ns from `.op` and one LO period at 5 ps | 141 | 20 |
| `lo_sweep` | DC sweep of the LO pin from 0 to vdd+0.8 V at 5 mV (521 points) | the same range at 50 mV (53 points), then 5 mV between the two coarse points that bracket the targets (31 points at tt) | 170 | 22 + 15 |
| offset transients (16) | 8 ns from `.op` and 9 LO periods, reltol 1e-5, 2 ps largest step | 6 ns and 2 LO periods, reltol 1e-4, 5 ps largest step | 338 | 110 |
| `phases`, `crossing`, `load`, `front_end` | | unchanged | 57 | 63 |
| bench, `cpu_s` | | | 950.5 | 297.3 |

The 64 frozen phases stay. Each `.op` and each `.noise` solves its own operating point with dynamic gmin stepping (about 0.35 s), and the noise points themselves cost little, so only fewer phases would shorten that deck.

The coarse points are whole fine steps from 0 V, so the fine sweep lands on points of the old sweep, and the 64 pin levels from it matched those of the old sweep within 1e-12 V when both were read with the same targets.

## Settling and tolerances

- LO targets. In a 60 ns record of the running LO from `.op` at tt, the 64 targets of the period that ends at 20 ns are within 0.60 mV of those after 200 ns, and within 0.39 mV at 40 ns. The phase check allows 5 mV.
- Offset transients. Read again over shorter windows, the old run's own records (tt) give transfers within 0.0004 V/V (0.03%) of the 8 ns and 9 period figures from 5 ns of settling on, and 0.003 V/V (0.3%) off at 4 ns, as the output rings for a few ns after `.op`. Two periods average as well as nine once settled. At 6 ns and 2 periods with reltol 1e-4 and a 5 ps largest step, every transfer was within 0.00015 V/V of the old run's. A 10 ps largest step moved the transfers by 0.1% and the known rise (a difference of two transfers) by 3.6%, so the step stays at 5 ps.

## IF gain

The estimate now takes its gain at a 10 MHz IF, from the chain bench's window, where before it read it at the 1 MHz spot itself. The IF pole is near 140 MHz and the 65 MHz high-pass sits ahead of the transconductor at RF, so the response is flat between the two IFs. `--gain-flatness` runs both transients side by side and prints both gains, extracted core and schematic rest:

| Corner | 1 MHz IF, 200 ns and 1 us at 5 ps | 10 MHz IF, 40 ns and 100 ns at 10 ps | Difference |
|---|---|---|---|
| tt_027C_1v80 | 30.4916 dB | 30.4891 dB | +0.0024 dB |
| ss_085C_1v70 | 30.4066 dB | 30.4075 dB | -0.0008 dB |
| tt_027C_1v80, seed 1 (from the two bench runs below) | 30.4156 dB | 30.4141 dB | +0.0015 dB |

The mixer's noise is referred to the input through the square of the gain and is about a third of the noise factor at tt, so the 0.0025 dB at tt accounts for under 0.002 dB of the noise figure.

## Before and after

Every figure that the bench prints, from the old bench (commit 0ccfe7d) and the cut one, at tt nominal and at mismatch seed 1, extracted core and schematic rest. The rows that passed before still pass, and `transfer_known_answer` is still missed by the same amount.

| Figure | tt, before | tt, after | Seed 1, before | Seed 1, after |
|---|---|---|---|---|
| nf_dsb_db | 4.8443 | 4.8433 | 5.2584 | 5.2573 |
| flicker_rise_db | 0.5009 | 0.4930 | 2.1601 | 2.1557 |
| nf_plain_db | 11.4309 | 11.4325 | 11.5606 | 11.5615 |
| flicker_rise_plain_db | 9.3663 | 9.3667 | 9.3939 | 9.3942 |
| nf_fe_db | 3.0879 | 3.0875 | 3.0900 | 3.0896 |
| if_gain_db | 30.4916 | 30.4891 | 30.4156 | 30.4141 |
| phase_error_mv | 0.1416 | 0.1407 | 0.1368 | 0.1349 |
| quad_transfer | 1.1594 | 1.1593 | 1.1645 | 1.1643 |
| quad_frozen_transfer | 2.7829 | 2.7834 | 2.7463 | 2.7419 |
| transfer_linearity_pct | 0.010 | 0.010 | 0.011 | 0.011 |
| frozen_transfer_error_pct | 0.000 | 0.000 | 0.000 | 0.000 |
| known_rise | 0.0294 | 0.0294 | 0.0305 | 0.0305 |
| known_rise_expected | 0.1923 | 0.1923 | 0.1941 | 0.1941 |
| known_rise_error_pct | 84.713 | 84.710 | 84.284 | 84.272 |
| transfer_ratio | 0.9946 | 0.9946 | 0.9941 | 0.9940 |
| slope_ratio | 1.0202 | 1.0204 | 1.0211 | 1.0207 |
| slope_answer_error_pct | 1.476 | 1.486 | 1.506 | 1.462 |
| cpu_s | 950.5 | 297.3 | 922.7 | 254.0 |

The noise figure moves by 0.001 dB and the flicker rise by under 0.01 dB. The check figures move by under 0.002 mV (phase error), 0.05 percentage points (slope answer) and 0.02% (quad transfer). The frozen transfer moves by up to 0.16%, because it is read at the pin level of the phase nearest the crossing, which follows that phase's target by a fraction of a millivolt. The estimate divides the quad's flicker at that same level by it, so the two move together.

At ss_085C_1v70 the cut bench reads 5.8744 dB and 0.8334 dB in 280 CPU-seconds. With the gain pin low at tt (`--gain-pin low`) it reads 17.1871 dB, 1.0076 dB and 14.8069 dB of gain, against 17.1886, 1.0226 and 14.8101 dB from the old bench in `runs/curves/noise_low.csv`, and with `--density` its output density from 10 kHz to 10 MHz is within 0.03 dB of `runs/curves/noise_density.csv` at every point (both recorded by `make curves` at 85f1f3c).

## Commands

```
signoff sim signoff/capsiro.toml noise --corner tt_027C_1v80 --samples 0 --out $OUT    # before (0ccfe7d) and after
signoff sim signoff/capsiro.toml noise --corner ss_085C_1v70 --samples 0 --out $OUT    # after
```

Seed 1 ran in a folder of its own, with the nominal run's `cells.spice` and its `header.spice` changed as signoff writes it for sample 1 (`MC_MM_SWITCH=1`, `.option seed=1`), under the environment that signoff sets. The old bench ran there with one worker in place of three, which changes no figure. The gain-pin and density runs used the nominal run's folder the same way, with one worker.

```
SIGNOFF_DIR=$FOLDER SIGNOFF_HEADER=$FOLDER/header.spice SIGNOFF_NETLIST=$FOLDER/cells.spice \
SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 .venv/bin/python -m capsiro.noisebench
```

The gain records ran the same way with `--gain-flatness`, at tt from the nominal run's folder and at ss_085C_1v70 from the cut bench's run there (`SIGNOFF_VDD=1.7 SIGNOFF_TEMP=85`).
