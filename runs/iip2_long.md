# Long IIP2 records on the model

Each row is one fixed mismatch seed at tt_027C_1v80, from `signoff sim signoff/capsiro.toml model_iip2_long --corner tt_027C_1v80 --samples 10`. The model is built at each seed from block sweeps of decks of the whole `capsiro_i`, so the quad pair offsets, the transconductor's side gm and the loads are those of the chain's own die at that seed. The mixer core in those decks is extracted from its layout (capacitance only), and the other blocks are simulated from their schematics.

- Two tones at LO+1.0 and LO+1.2 MHz, 10 us recorded after settling, at -40 and -30 dBm available a tone (model).
- IIP2 is referred to the available power of one tone. The IM2 slope between the two levels should be 2 dB per dB, and a seed whose slope misses it by more than 0.5 dB is listed as failed.
- The model's output offset is v(ifp) - v(ifn) averaged over 20 LO periods with no RF.

## Seeds

| Seed | q1/q2 offset (mV) | q3/q4 offset (mV) | tc gm imbalance (%) | load mismatch (%) | model output offset (mV) | IM2 at -40 dBm (dBc) | IIP2 at -40 dBm (dBm) | IM2 at -30 dBm (dBc) | IIP2 at -30 dBm (dBm) | IM2 slope (dB/dB) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -1.474 | 3.260 | 0.602 | 0.006 | 5.853 | -72.1 | 32.1 | -65.0 | 35.0 | 1.64 | ok |
| 2 | 2.916 | 0.320 | -0.065 | 0.580 | -6.439 | -75.2 | 35.2 | -61.0 | 31.0 | 2.34 | ok |
| 3 | 8.982 | -2.761 | -0.019 | 0.698 | -17.587 | -63.8 | 23.8 | -57.6 | 27.6 | 1.54 | ok |
| 4 | -3.803 | -3.894 | 0.656 | -2.386 | 12.464 | -80.7 | 40.7 | -58.4 | 28.4 | 3.14 | slope: IM2 rises 3.14 dB per dB |
| 5 | -5.068 | 0.688 | -0.130 | 0.795 | 2.756 | -70.8 | 30.8 | -63.3 | 33.3 | 1.67 | ok |
| 6 | 3.237 | -5.310 | -0.482 | -0.859 | -6.114 | -66.9 | 26.9 | -67.3 | 37.3 | 0.88 | slope: IM2 rises 0.88 dB per dB |
| 7 | 2.581 | -6.739 | -1.239 | 0.685 | -14.967 | -65.5 | 25.5 | -56.8 | 26.8 | 1.78 | ok |
| 8 | 4.372 | 4.986 | 0.695 | 0.018 | 0.544 | -89.5 | 49.5 | -61.4 | 31.4 | 3.72 | slope: IM2 rises 3.72 dB per dB |
| 9 | 6.020 | -1.108 | -1.504 | -0.567 | -5.784 | -68.3 | 28.3 | -75.4 | 45.4 | 0.22 | slope: IM2 rises 0.22 dB per dB |
| 10 | 3.089 | -6.634 | -0.699 | -0.541 | -9.792 | -65.1 | 25.1 | -62.2 | 32.2 | 1.19 | slope: IM2 rises 1.19 dB per dB |

## Spread

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| q1/q2 offset (mV) | 2.085 | 4.347 | -5.068 | 8.982 |
| q3/q4 offset (mV) | -1.719 | 4.057 | -6.739 | 4.986 |
| tc gm imbalance (%) | -0.218 | 0.770 | -1.504 | 0.695 |
| load mismatch (%) | -0.157 | 0.985 | -2.386 | 0.795 |
| model output offset (mV) | -3.907 | 9.347 | -17.587 | 12.464 |
| IM2 at -40 dBm (dBc) | -71.8 | 8.1 | -89.5 | -63.8 |
| IIP2 at -40 dBm (dBm) | 31.8 | 8.1 | 23.8 | 49.5 |
| IM2 at -30 dBm (dBc) | -62.8 | 5.5 | -75.4 | -56.8 |
| IIP2 at -30 dBm (dBm) | 32.8 | 5.5 | 26.8 | 45.4 |
| IM2 slope (dB/dB) | 1.81 | 1.03 | 0.22 | 3.72 |

5 of 10 seeds failed, listed in the Status column.
