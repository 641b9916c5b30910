# Recorded curves

The curves of `doc/datasheet.md` were simulated at tt_027C_1v80 on commit f633cb5a028a, with `make curves`. The netlist column names the blocks that were extracted from their layout (capacitance only), and the others were simulated from their schematics.

| File | Bench | Netlist |
|---|---|---|
| `curves.csv` | curves | extracted mixer_core, schematic rest |
| `s11_gain_pin.csv` | curves | extracted mixer_core, schematic rest |
| `noise_density.csv` | noise_density | extracted mixer_core, schematic rest |
| `noise_high.csv` | noise_density | extracted mixer_core, schematic rest |
| `noise_low.csv` | noise_low | extracted mixer_core, schematic rest |
| `s11.csv` | sparam | extracted mixer_core, schematic rest |

The curves bench runs each point as one transient of the whole chain, RF at -45 dBm, and reads the conversion gain after 40 ns of settling over at least two IF periods.
