# Mismatch seeds of the I channel

Each row is one fixed mismatch seed of the whole `capsiro_i` at tt_027C_1v80, read by the `mismatch` and `twotone` benches. Every deck instantiates the chain as the chain bench does, so each seed is the chain's own die. The mixer core is extracted from its layout (capacitance only), and the other blocks are simulated from their schematics.

- The quad pair offsets are the differential gate voltage v(lop) - v(lon) at which the pair's two drain currents are equal, from a DC sweep of the LO pin with the outputs tied.
- The transconductor imbalance is the ratio of the two sides' summed device gm at the operating point less one. The degenerated figure includes each side's source resistance.
- The load mismatch is the ratio of the two load resistances from the operating point less one.
- The output offset is v(ifp) - v(ifn) averaged over whole LO periods with the LO running and no RF.
- The known answer adds 5 mV to the threshold of every q1 finger and compares the shift of the q1/q2 offset with 5 mV. The kit's threshold shift moves a quad device's current about 3% less than the same step on its gate (one device in .op at tt), which the known answer shows.
- The two tones sit at LO+10 and LO+12 MHz, -45 dBm available each, and the IM2 is read at 2 MHz on the differential output over 500 ns after 200 ns of settling. IIP2 is referred to the available power of one tone. The floor is the larger of the fourth-order bins at 4 and 18 MHz.

## Seeds

| Seed | q1/q2 offset (mV) | q3/q4 offset (mV) | tc gm imbalance (%) | tc degenerated imbalance (%) | load mismatch (%) | output offset (mV) | known answer error (%) | IM2 (dBc) | IIP2 (dBm) | IM2 over floor (dB) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -1.466 | 3.274 | -0.412 | 0.520 | 0.006 | 4.874 | 2.77 | -75.4 | 30.4 | 22.1 | ok |
| 2 | 2.922 | 0.332 | -0.067 | -0.065 | 0.580 | -5.926 | 2.72 | -83.2 | 38.2 | 12.6 | ok |
| 3 | 8.975 | -2.749 | -0.156 | -0.027 | 0.698 | -16.684 | 2.73 | -64.6 | 19.6 | 31.9 | ok |
| 4 | -3.821 | -3.891 | 0.991 | 0.810 | -2.386 | 10.718 | 2.70 | -78.6 | 33.6 | 17.3 | ok |
| 5 | -5.038 | 0.707 | -1.065 | -0.281 | 0.795 | 1.879 | 2.75 | -75.7 | 30.7 | 22.6 | ok |
| 6 | 3.258 | -5.292 | -0.154 | -0.444 | -0.859 | -6.290 | 2.78 | -67.9 | 22.9 | 33.1 | ok |
| 7 | 2.589 | -6.731 | -0.316 | -1.265 | 0.685 | -14.094 | 2.71 | -66.0 | 21.0 | 30.5 | ok |
| 8 | 4.358 | 4.980 | 0.418 | 0.732 | 0.018 | 0.647 | 2.74 | -75.0 | 30.0 | 19.7 | ok |
| 9 | 6.023 | -1.090 | -0.784 | -1.562 | -0.567 | -5.745 | 2.72 | -67.4 | 22.4 | 29.1 | ok |
| 10 | 3.072 | -6.622 | -0.050 | -0.673 | -0.541 | -9.399 | 2.78 | -66.9 | 21.9 | 29.4 | ok |

## Spread

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| q1/q2 offset (mV) | 2.087 | 4.342 | -5.038 | 8.975 |
| q3/q4 offset (mV) | -1.708 | 4.055 | -6.731 | 4.980 |
| tc gm imbalance (%) | -0.159 | 0.575 | -1.065 | 0.991 |
| tc degenerated imbalance (%) | -0.225 | 0.798 | -1.562 | 0.810 |
| load mismatch (%) | -0.157 | 0.985 | -2.386 | 0.795 |
| output offset (mV) | -4.002 | 8.534 | -16.684 | 10.718 |
| known answer error (%) | 2.74 | 0.03 | 2.70 | 2.78 |
| IM2 (dBc) | -72.1 | 6.3 | -83.2 | -64.6 |
| IIP2 (dBm) | 27.1 | 6.3 | 19.6 | 38.2 |
| IM2 over floor (dB) | 24.8 | 6.9 | 12.6 | 33.1 |

All 10 seeds ran both benches.
