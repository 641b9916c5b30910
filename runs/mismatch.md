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
| 1 | -5.145 | -0.938 | -0.437 | -0.297 | 2.174 | -4.912 | 2.18 | -71.4 | 26.4 | 44.8 | 5.24 | 2.10 | ok |
| 2 | 0.767 | 1.333 | 0.199 | 0.350 | 1.296 | -5.139 | 2.22 | -77.7 | 32.7 | 40.7 | 4.84 | 0.71 | ok |
| 3 | 4.061 | 3.214 | 0.068 | -0.034 | -0.810 | 2.647 | 2.18 | -83.5 | 38.5 | 35.2 | 5.07 | 0.72 | ok |
| 4 | 0.514 | -1.206 | -0.328 | -0.305 | 1.230 | -7.792 | 2.16 | -86.2 | 41.2 | 26.2 | 4.83 | 1.20 | ok |
| 5 | 1.184 | 5.626 | -0.673 | -0.783 | -1.097 | 9.571 | 2.15 | -76.0 | 31.0 | 31.9 | 5.67 | 3.94 | ok |
| 6 | -3.381 | -1.888 | -0.092 | 0.634 | 0.356 | 0.050 | 2.19 | -79.5 | 34.5 | 38.5 | 4.87 | 0.49 | ok |
| 7 | -1.820 | -2.789 | -0.028 | 0.188 | -0.370 | 0.544 | 2.25 | -86.1 | 41.1 | 32.1 | 4.80 | 0.49 | ok |
| 8 | 3.133 | -0.594 | -0.257 | -0.203 | -0.697 | -1.651 | 2.18 | -77.1 | 32.1 | 33.6 | 5.12 | 1.78 | ok |
| 9 | -1.768 | 0.109 | 0.009 | 0.379 | -0.715 | 5.873 | 2.20 | -88.2 | 43.2 | 29.6 | 5.28 | 1.66 | ok |
| 10 | 9.380 | 3.512 | -0.431 | -0.222 | -0.490 | -4.833 | 2.07 | -74.6 | 29.6 | 38.6 | 4.89 | 1.98 | ok |

## Spread

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| q1/q2 offset (mV) | 0.693 | 4.165 | -5.145 | 9.380 |
| q3/q4 offset (mV) | 0.638 | 2.709 | -2.789 | 5.626 |
| tc gm imbalance (%) | -0.197 | 0.273 | -0.673 | 0.199 |
| tc degenerated imbalance (%) | -0.029 | 0.419 | -0.783 | 0.634 |
| load mismatch (%) | 0.088 | 1.116 | -1.097 | 2.174 |
| output offset (mV) | -0.564 | 5.452 | -7.792 | 9.571 |
| known answer error (%) | 2.18 | 0.05 | 2.07 | 2.25 |
| IM2 (dBc) | -80.0 | 5.7 | -88.2 | -71.4 |
| IIP2 (dBm) | 35.0 | 5.7 | 26.4 | 43.2 |
| IM2 over floor (dB) | 35.1 | 5.6 | 26.2 | 44.8 |
| DSB NF estimate (dB) | 5.06 | 0.28 | 4.80 | 5.67 |
| flicker rise estimate (dB) | 1.51 | 1.05 | 0.49 | 3.94 |

All 10 seeds ran every bench.
