# Mismatch seeds of the I channel

Each row is one fixed mismatch seed of the whole `capsiro_i` at tt_027C_1v80, read by the `mismatch`, `twotone` and `noise` benches. Every deck instantiates the chain as the chain bench does, so each seed is the chain's own die. The mixer core is extracted from its layout (capacitance only), and the other blocks are simulated from their schematics.

- The quad pair offsets are the differential gate voltage v(lop) - v(lon) at which the pair's two drain currents are equal, from a DC sweep of the LO pin with the outputs tied.
- The transconductor imbalance is the ratio of the two sides' summed device gm at the operating point less one. The degenerated figure includes each side's source resistance.
- The load mismatch is the ratio of the two load resistances from the operating point less one.
- The output offset is v(ifp) - v(ifn) averaged over whole LO periods with the LO running and no RF.
- The known answer adds 5 mV to the threshold of every q1 finger and compares the shift of the q1/q2 offset with 5 mV. The kit's threshold shift moves a quad device's current about 3% less than the same step on its gate (one device in .op at tt), which the known answer shows.
- The two tones sit at LO+10 and LO+12 MHz, -45 dBm available each, and the IM2 is read at 2 MHz on the differential output over 500 ns after 200 ns of settling. IIP2 is referred to the available power of one tone. The floor is the larger of the fourth-order bins at 4 and 18 MHz.
- The noise figures are the noise bench's estimates (frozen LO phases and the offset transfer with the LO running), as ngspice has no periodic noise analysis.

## Seeds

| Seed | q1/q2 offset (mV) | q3/q4 offset (mV) | tc gm imbalance (%) | tc degenerated imbalance (%) | load mismatch (%) | output offset (mV) | known answer error (%) | IM2 (dBc) | IIP2 (dBm) | IM2 over floor (dB) | DSB NF estimate (dB) | flicker rise estimate (dB) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -4.820 | -2.496 | -1.236 | -0.987 | 1.824 | -6.718 | 2.19 | -86.7 | 41.7 | 10.6 | 4.61 | 0.64 | ok |
| 2 | -3.031 | -2.613 | 0.378 | 0.941 | 0.744 | -2.780 | 2.21 | -77.5 | 32.5 | 16.9 | 4.31 | 0.39 | ok |
| 3 | -0.853 | 0.599 | 0.286 | 0.057 | 1.182 | -3.894 | 2.16 | -71.0 | 26.0 | 23.9 | 4.35 | 0.31 | ok |
| 4 | 1.129 | 4.356 | -0.553 | -0.274 | 1.001 | -0.963 | 2.16 | -80.6 | 35.6 | 11.4 | 4.28 | 0.30 | ok |
| 5 | 6.724 | -3.256 | 0.080 | 0.151 | 0.460 | -14.314 | 2.13 | -71.4 | 26.4 | 27.8 | 4.55 | 0.55 | ok |
| 6 | -4.240 | -2.038 | -0.280 | -0.201 | 1.117 | -2.529 | 2.15 | -73.1 | 28.1 | 22.2 | 4.58 | 0.37 | ok |
| 7 | 9.620 | 0.926 | -0.552 | -0.549 | 2.575 | -21.432 | 2.08 | -70.0 | 25.0 | 26.5 | 4.50 | 0.45 | ok |
| 8 | 2.071 | -3.333 | 0.436 | 0.051 | 0.264 | -7.142 | 2.16 | -83.4 | 38.4 | 8.9 | 4.14 | 0.42 | ok |
| 9 | -2.485 | 2.640 | -0.368 | -0.102 | -2.487 | 17.063 | 2.20 | -104.4 | 59.4 | -3.8 | 4.46 | 0.31 | ok |
| 10 | 3.580 | -4.440 | -0.919 | -0.741 | -0.677 | -7.301 | 2.15 | -64.3 | 19.3 | 33.0 | 4.30 | 0.54 | ok |

## Spread

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| q1/q2 offset (mV) | 0.769 | 4.802 | -4.820 | 9.620 |
| q3/q4 offset (mV) | -0.966 | 2.915 | -4.440 | 4.356 |
| tc gm imbalance (%) | -0.273 | 0.565 | -1.236 | 0.436 |
| tc degenerated imbalance (%) | -0.165 | 0.537 | -0.987 | 0.941 |
| load mismatch (%) | 0.600 | 1.394 | -2.487 | 2.575 |
| output offset (mV) | -5.001 | 9.916 | -21.432 | 17.063 |
| known answer error (%) | 2.16 | 0.04 | 2.08 | 2.21 |
| IM2 (dBc) | -78.3 | 11.4 | -104.4 | -64.3 |
| IIP2 (dBm) | 33.3 | 11.4 | 19.3 | 59.4 |
| IM2 over floor (dB) | 17.7 | 11.1 | -3.8 | 33.0 |
| DSB NF estimate (dB) | 4.41 | 0.15 | 4.14 | 4.61 |
| flicker rise estimate (dB) | 0.43 | 0.12 | 0.30 | 0.64 |

All 10 seeds ran every bench.
