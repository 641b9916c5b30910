# Run cost

Each bench prints its own processor time (`cpu_s`, user plus system of the bench and of every ngspice it waited for), and `make test` sums it by bench after each configuration. `.ci/run` prints the whole run's processor time at its end.

## Shortened transients

From its operating point the chain settles within 20 ns. In a 400 ns record at tt (chain deck with the transient from 0, extracted core) the 10 MHz IF gain read over one IF period starting anywhere from 20 to 300 ns is within 0.0001 dB of the gain over 200 to 400 ns, and the quad current averaged over 20 ns windows moves by under 1 uA from the first window on. The gain transients therefore run 40 ns to settle and one IF period (100 ns) for the FFT, and the operating runs for the seed rows run 20 ns to settle and 30 ns (64 LO periods) of LO, with no IF window.

Chain bench at tt_027C_1v80, extracted core, long (200 ns settle, 200 ns window, commit e2c8d23's benches `chain`, `chain_low_gain`, `chain_lo_low` and `chain_lo_high`) against short (40 ns and 100 ns, one `chain` bench), `signoff sim signoff/capsiro.toml BENCH --corner tt_027C_1v80 --samples 0`:

| Figure | Long | Short |
|---|---|---|
| gain_db | 30.4892 | 30.4891 |
| power_mw | 21.5146 | 21.5144 |
| quad_low_ma | 0.570275 | 0.570241 |
| follow_margin | 1.95596 | 1.95586 |
| tc_sat_margin_v | 0.353561 | 0.353562 |
| sink_sat_margin_v | 0.0845055 | 0.0845056 |
| gain_step_db | 15.6821 | 15.6822 |
| lo_low_difference_signed_db | -0.191098 | -0.1911 |
| lo_high_difference_signed_db | +0.0196214 | +0.019622 |
| follow_margin_lo_high | 1.84375 | 1.8437 |
| power_low_gain_mw | 21.9969 | 21.997 |

Seed rows at tt, ten seeds, long (`chain` at e2c8d23, 200 ns settle and 200 ns window) against short (`operating`, 20 ns settle and 30 ns window), `signoff sim signoff/capsiro.toml BENCH --corner tt_027C_1v80 --samples 10`, extracted core. Over the ten seeds the short run moves the quad current of either side by 0.5 uA at most, the follow margin by 0.002, the transconductor and sink saturation margins by 1.0 and 0.1 mV, the injection cascode's by 3.5 mV (always higher, as a shorter window holds fewer extremes), and power by 0.002 mW. At seed 1:

| Figure | Long | Short |
|---|---|---|
| quad_low_ma | 0.55050 | 0.55089 |
| quad_high_ma | 0.56087 | 0.56073 |
| follow_margin | 1.9561 | 1.9575 |
| tc_sat_margin_v | 0.35275 | 0.35339 |
| sink_sat_margin_v | 0.081498 | 0.081512 |
| cas_sat_margin_v | 0.19604 | 0.19765 |

The chain bench's four transients cost 214 CPU-seconds at tt (3.6 CPU-minutes), where one 400 ns transient of the same deck took 3.2 CPU-minutes and the four benches that the chain bench replaces ran four of them. An operating run costs about 21 CPU-seconds.

## Linearity bench

The linearity bench's transistor two-tones and compression runs settle 40 ns as the chain bench does, where they settled 200 ns. At tt (extracted core) the two-tone bench with 200 ns of settling reads an IIP3 of -16.237 dBm against -16.208 dBm in the linearity bench (`signoff sim signoff/capsiro.toml twotone --corner tt_027C_1v80 --samples 0` beside the fresh-clone CI run at 5b06475). The compression gain at -24 and -21 dBm with 200 ns of settling and a 200 ns window reads 29.108 and 27.244 dB against 29.105 and 27.240 dB in the same CI run, so the P1dB, read between those two levels, moves by under 0.01 dB.

## Simulations inside a bench

`signoff run` starts a bench on every core, so a bench that runs its own decks side by side oversubscribes the machine. In the fresh-clone CI run at 5b06475, with `make corners` and `make curves` running beside it, the chain bench cost 5.9 CPU-minutes a run at the corners against 3.6 on a lightly loaded machine, and the whole run 226.6 CPU-minutes. A bench therefore runs one simulation at a time (`capsiro/simulator.py`), unless `CAPSIRO_SIMULATIONS` allows more, as `make curves` does for its one long bench.

## CI run

The fresh-clone `.ci/run` at a5ec49e, with an empty HOME and nothing else running on the 8 cores, took 197.7 CPU-minutes (user 190.0, system 7.7) and 46.1 minutes. Its CPU time by bench, as `make test` printed it:

| Configuration | Bench | Runs | CPU-minutes | Per run |
|---|---|---|---|---|
| capsiro | model_iip2 | 10 | 42.7 | 4.27 |
| capsiro | linearity | 1 | 25.0 | 25.03 |
| capsiro | noise | 4 | 23.2 | 5.79 |
| capsiro | chain | 4 | 19.3 | 4.81 |
| capsiro | operating | 40 | 19.0 | 0.47 |
| capsiro | model_iip3 | 4 | 17.3 | 4.33 |
| capsiro | model_p1db | 4 | 16.8 | 4.21 |
| capsiro | model_gain | 4 | 16.7 | 4.17 |
| capsiro | operating_lo_high | 10 | 5.4 | 0.54 |
| capsiro | sparam, sparam_low | 8 | 0.4 | 0.05 |
| capsiro | sparam under the two planted faults | 8 | 0.4 | 0.04 |
| mixer_core | chain | 4 | 5.5 | 1.38 |

The benches sum to 191.5 CPU-minutes. The rest is signoff's own work (extraction, DRC, LVS), pytest, the tables and the Python environment. The corners cost more than tt: the chain bench's four transients take 3.6 CPU-minutes at tt and 4.8 on average over the corners.

The next cut, not applied, is the linearity bench's two-tones at a 10 ps step. At tt they read the high-gain IIP3 at -16.213 dBm against -16.208 dBm at 5 ps, the low-gain IIP3 at -4.783 against -4.775 dBm, and the rise at 11.430 against 11.433 dB, in half the time (two-tone decks of the linearity bench with the step changed, outside the benches, extracted core).
