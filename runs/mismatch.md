# Mismatch seeds of the I channel

Each row is one fixed mismatch seed of the whole `capsiro_i` at tt_027C_1v80, read by the `mismatch` and `twotone` benches. Every deck instantiates the chain as the chain bench does, so each seed is the chain's own die.

- The quad pair offsets are the differential gate voltage v(lop) - v(lon) at which the pair's two drain currents are equal, from a DC sweep of the LO pin with the outputs tied.
- The transconductor imbalance is the ratio of the two sides' summed device gm at the operating point less one. The degenerated figure includes each side's source resistance.
- The load mismatch is the ratio of the two load resistances from the operating point less one.
- The output offset is v(ifp) - v(ifn) averaged over whole LO periods with the LO running and no RF.
- The known answer adds 5 mV to the threshold of every q1 finger and compares the shift of the q1/q2 offset with 5 mV. The kit's threshold shift moves a quad device's current about 3% less than the same step on its gate (one device in .op at tt), which the known answer shows.
- The two tones sit at LO+10 and LO+12 MHz, -45 dBm available each, and the IM2 is read at 2 MHz on the differential output over 500 ns after 200 ns of settling. IIP2 is referred to the available power of one tone. The floor is the larger of the fourth-order bins at 4 and 18 MHz.

## Seeds

| Seed | q1/q2 offset (mV) | q3/q4 offset (mV) | tc gm imbalance (%) | tc degenerated imbalance (%) | load mismatch (%) | output offset (mV) | known answer error (%) | IM2 (dBc) | IIP2 (dBm) | IM2 over floor (dB) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.559 | 1.262 | 0.413 | 0.656 | -1.614 | 6.386 | 2.72 | -98.4 | 53.4 | 14.1 | ok |
| 2 | 3.102 | -4.708 | -0.564 | -0.969 | 1.313 | -13.309 | 2.74 | -70.9 | 25.9 | 41.4 | ok |
| 3 | -2.011 | 2.626 | -0.016 | 0.506 | 1.369 | -2.037 | 2.75 | -73.8 | 28.8 | 40.0 | ok |
| 4 | 2.661 | -0.529 | 0.886 | 2.484 | -1.830 | 5.313 | 2.70 | -89.5 | 44.5 | 20.8 | ok |
| 5 | 1.784 | -5.561 | 0.764 | 0.670 | -1.455 | 0.193 | 2.76 | -76.8 | 31.8 | 30.9 | ok |
| 6 | -4.241 | -1.272 | -0.273 | 0.484 | 1.589 | -4.987 | 2.76 | -76.8 | 31.8 | 39.4 | ok |
| 7 | 3.951 | 2.319 | 0.512 | 2.511 | 0.393 | -4.224 | 2.71 | -83.3 | 38.3 | 26.9 | ok |
| 8 | 2.039 | 4.317 | -0.094 | 0.969 | -0.245 | 2.911 | 2.74 | -80.4 | 35.4 | 30.8 | ok |
| 9 | 0.663 | -1.710 | -0.001 | 1.215 | -1.252 | 3.570 | 2.71 | -81.4 | 36.4 | 34.1 | ok |
| 10 | -0.201 | 2.893 | 0.739 | 0.018 | 1.196 | -2.469 | 2.77 | -73.1 | 28.1 | 36.7 | ok |

## Spread

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| q1/q2 offset (mV) | 1.031 | 2.541 | -4.241 | 3.951 |
| q3/q4 offset (mV) | -0.036 | 3.313 | -5.561 | 4.317 |
| tc gm imbalance (%) | 0.237 | 0.493 | -0.564 | 0.886 |
| tc degenerated imbalance (%) | 0.854 | 1.049 | -0.969 | 2.511 |
| load mismatch (%) | -0.053 | 1.389 | -1.830 | 1.589 |
| output offset (mV) | -0.865 | 5.896 | -13.309 | 6.386 |
| known answer error (%) | 2.74 | 0.02 | 2.70 | 2.77 |
| IM2 (dBc) | -80.4 | 8.4 | -98.4 | -70.9 |
| IIP2 (dBm) | 35.4 | 8.4 | 25.9 | 53.4 |
| IM2 over floor (dB) | 31.5 | 8.9 | 14.1 | 41.4 |

All 10 seeds ran both benches.
