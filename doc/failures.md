# Design failures

Each entry gives what failed, the cause and the fix. Figures are schematic simulations at the corner named.

## Bias

- The LO bias replica listed its `res_high_po` with two terminals. The kit's device has three (r0 r1 b), so the instance was wired wrongly. The body terminal now goes to vss. This was found by reading the netlist.
- The injection cascode gate was set by a 12 kohm drop below VDD. The drop followed the poly corner, so the injection kept only 56 mV of saturation margin at ff_m20C_1v90 while the cascode kept 38 mV at ss_085C_1v70. A diode-connected injection finger (W 3.6, L 1) went too far the other way, leaving the injection 13 to 57 mV, and a wider one (W 4.7) left it negative, because a wider diode raises vbinjc. A narrower diode (W 2.7, L 1) now tracks the injection's threshold and keeps both devices at 92 mV or more at every corner.

- Ten mismatch seeds at tt spread the quad current from 0.45 to 0.66 mA a side, outside the 0.49 to 0.63 mA bounds. Both sides moved together, so the bias replicas set it: the transconductor replica and the finger that sets the injection were single 1.4 um fingers, and an error in either reaches the quad current about three times larger. Each is now two units exactly like the transconductor's (four fingers at 200 uA), which brought the spread to 0.53 to 0.61 mA for 0.3 mA more bias current.

- With the sinks, the transconductor current is set by the sinks, while the injection still followed a copy of the transconductor replica (two 1.4 um units over their degeneration strings). The errors of those small devices moved the injection alone, and no longer cancelled against the transconductor current, so the quad current spread from 0.530 to 0.627 mA over ten seeds at ss_085C_1v70 and from 0.517 to 0.601 mA over the corners. The injection replica now takes 200 uA from the NMOS reference (four L 2 mirror units), so the sinks and the injection are both mirrors of iref. The quad current holds 0.567 to 0.585 mA over the corners and 0.520 to 0.612 mA over the seeds at tt and ss_085C_1v70 (chain bench, schematic).
- The sink gate's replica was first one transconductor unit over one sink unit. Its own mismatch moves both sides' sinks together, and the quad current three times larger, so it is now four units of each at 400 uA.
- With the seed rows run at the fast and cold corner as well (extracted core, `operating` bench, ten seeds), the quad current of the higher side read 0.6302 mA at ff_m20C_1v90 seed 10, over the 0.63 mA bound, while the lowest, at ss_m20C_1v70 seed 9, kept 29 uA above 0.49 mA. The injection replica had been trimmed to the middle of the window at tt alone, and the seeds spread a side by about 30 uA on top of the corners' spread. The replica is now 1.7% narrower (W 44.2), which moves the quad current about 13 uA down: the seeds at the four seed corners read 0.504 to 0.617 mA, 14 and 13 uA inside the bounds, and the gain at tt rose 0.04 dB (signoff sim of `operating` and `chain` at those corners, extracted core).

## LO buffer

- The first noise bench could not freeze the LO. The pin's 3 kohm bias resistor dragged vblo and the reference gate with the pin, so the DC sweep of the pin was not monotonic and the frozen quad-gate voltage missed its target by 269 mV at tt. The bias resistor is now 35 kohm, and the bench inverts the sweep only on its rising branch through the crossing.
- At ss the running LO reaches a larger quad-gate swing than the held pin does at VDD, because a held pin still pulls vblo by about 20% of its excursion. The frozen phases missed by 103 mV. The bench's pin sweep now runs 0.8 V past the supply.

- The gain fell 1.99 to 3.31 dB when the LO dropped from 0 to -5 dBm, and at +5 dBm the follow margin fell to 0.85 at the worst seed at ss_085C_1v70 (fresh-clone CI run at 4a06962, extracted core). The one pair ran at gm/ID 6.5 and stayed nearly linear, so its crossing slope followed the drive: the differential slope at the crossing read 2.43, 4.12 and 6.22 V/ns at -5, 0 and +5 dBm at tt. Its one gate on AC ground also made the edges unequal, the steepest fall on `lon` 1.5 times that on `lop`, as the tail node followed the pin.
- The rebuild puts a 0.5 mA pre-amplifier ahead of a 2 mA limiter. The attempts, all short transients of the chain netlist with the RF source off (extracted core, schematic rest, outside the benches):
  - With the first cut, pre-amplifier w 8 with the 0.1 pF across the quad gates, the crossing slope still moved 1.41 times from -5 to +5 dBm at tt, because the pre-amplifier did not limit at -5 dBm.
  - A pre-amplifier of w 24 with 1.4 kohm loads and a limiter of w 40 held the crossing slope within 1.15 times. The steepest fall still rose 1.45 times: the limiter's tail pulls the common mode of both gates down at each crossing (1.5 V/ns of the steepest fall's 3.8 V/ns at +5 dBm), and a capacitor across the gates does not hold the common mode.
  - The limiter's loads at 280 ohm with no common-mode resistor keep the gates' common mode and give 0.56 V of full swing, so the edge stays a ramp of the tail current. 0.45 pF from each gate to ground in place of the capacitor across them cut the common-mode slope to 0.5 V/ns. The crossing slope then moves 4% from -5 to +5 dBm (3.63 to 3.78 V/ns at tt), and the steepest fall at +5 dBm is 2.68 V/ns against 2.56 V/ns for the old buffer at 0 dBm. With 1.4 kohm pre-amplifier loads the limiter's tail sat 0.39 V above ground at ss_m20C_1v70. Loads of 1.2 kohm raise it to 0.42 V and move the slopes by about 1%.
- On the chain benches at the four corners (signoff sim, extracted core, schematic rest), the gain at -5 dBm is within 0.29 dB of 0 dBm, and at +5 dBm within 0.04 dB. The follow margin is 1.78 or more at +5 dBm, 1.64 at the worst of the ten seeds at ss_085C_1v70 (was 0.85), and the transconductor's margin at ss_085C_1v70 rose from 0.106 to 0.127 V because the source node's dips are smaller (0.076 V at the worst seed, was 0.055 V). The gain at 0 dBm is 30.07 to 32.86 dB over the corners (30.49 dB at tt against 30.53 dB before), although the crossing slope is 8% lower than the old buffer's at 0 dBm at tt (3.77 against 4.12 V/ns) and 16% lower at ss_085C_1v70 (3.57 against 4.24 V/ns).

## Mixer core

- With nfet_01v8 in the quad, the noise rows failed at every corner: DSB NF 8.8 dB at tt and 9.8 dB at ss_085C_1v70, flicker rise 7.5 dB at tt. The quad's flicker was 4.2 source-floor units at 1 MHz against 3.4 for everything else. Trading quad area against the source node's capacitance under the follow limit could win only about 2 dB, because the transfer grows with that capacitance. The kit's nfet_01v8_lvt has about 20 dB less gate-referred flicker at 1 MHz at the same size and current (1.1 against 16.9 nV per root hertz at 0.28 mA, W 24, L 0.18), and the low-threshold quad brought the rows to 5.4 dB and 0.3 dB at tt with the first front end. The estimate rests on the kit's flicker model of that device.
- The low-threshold quad sits 0.11 V lower in gate-source voltage, which lifted the source node and left the injection cascode 46 mV short of saturation at ss_085C_1v70. A 40 ohm resistor shared by both LO loads lowers the quad-gate common mode by 0.1 V and restores it.
- The first crossing runs (fast and hot at 1.7 V) left the injection cascode 44 mV out of saturation with low R and C, with the injection keeping only 50 mV. The low-threshold quad's source node is highest there. A first try at 0.4 V of injection overdrive (60 fingers, replica 12) drew 3% more injection than its ratio, so the quad current fell to 0.50 mA and the follow margin to 1.199 at ss_085C_1v70. With 58 fingers and a slightly wider cascode-gate diode (W 3.5) every device keeps at least 29 mV at all eight corners.
- The first drawn core left 33.9 fF of wiring on `sp` and 33.3 fF on `sn` against a 12 fF budget. Most of it is coupling between the straps inside the wide devices: the cascode's source to its drain (9.7 fF), the quad drains (5 to 6 fF), `sp` to `sn` (5.4 fF) and the transconductor sources (2.8 fF). Local-interconnect straps, degeneration taken out on the gate side and a reversed track order had already brought it down from 62 fF. With the extracted core the source node reached 130 fF at ss_085C_1v70 and the follow margin fell to 1.03. A lower LO load (145 and 135 ohm, common mode held) cut the swing by 8 and 12% but raised the margin only to 1.06 and 1.08, because the steepest edge comes from the harmonics. A 0.1 pF MIM across the quad gates slows the edges instead and gives 1.32 for 0.8 dB of gain, and the injection replica's fingers, made 2% wider, return the 15 uA of quad current that the capacitor and the larger node took. Margin 1.36, quad current 0.526 to 0.620 mA (ss_085C_1v70 to ff_m20C_1v90, chain bench on the extracted core).
- With the mixer's seeds run at ss_085C_1v70 as well, one seed left the lower quad side at 0.480 mA against 0.49 mA, with the other side at 0.535 mA. The mismatch bench showed that the two sides' degeneration differed by up to 3.5% at 1 um width, and the current imbalance followed it. Degeneration units of 2 um by 26.28 um (the same 600 ohm, in the core and in both replicas) brought that seed to 0.489 mA, and the injection replica made 2.5% rather than 2% wider to 0.491 mA, 1 uA inside the bound, while the fast corner's quad current rose to 0.625 mA against 0.63 mA (`signoff run signoff/capsiro.toml`, extracted core). The quad current's spread over corners and seeds now fills its window, and the next lever is the corner drift of the transconductor current with its drain voltage.
- The models bin on total width, so narrow fingers with a large nf are extrapolated (30 fingers of 1.2 um drew 45 uA a finger against 34.6 uA for one finger). The transconductor is therefore built from units of two 1.4 um fingers that share the replica's bin.

- The kit's generic poly resistor is sheet resistance alone. Every generic unit outside the drawn core now carries two heads from the kit's `mrcp1` and its contact count, and the short units were widened so each head stays under 5% of its unit: the LO buffer's common-mode resistor (w 20, three rows of 58 contacts, 0.8 ohm a head) and termination (w 10, three rows), and the balun loads (w 6, two rows). Their bodies were shortened by the heads' typical value, so the typical figures did not move.
- The transconductor's second-order current is a common mode, which the pair offsets' difference passes to the output (IIP2 = 41 dBm - 20 log10(|dVos| / 1 mV) on the first core). Seeds 8 and 4 did not follow that law, and the decomposition (`runs/decomposition.md`) showed the transconductor imbalance passing the same common mode, 1% of imbalance acting like about 3.5 mV of offset difference, with the balun's products at the gates worth 1.2 dB at most. Two sinks at the transconductor sources, with the degeneration between the sources, block it. With 15 sink units of w 15 (L 0.5) a side at the 0.2 V that the sources sit at, the sinks kept only 51 to 57 mV of saturation at tt, ss_085C_1v70 and ff_m20C_1v90, and the transconductor 72 mV at ss_085C_1v70. A 100 ohm lift under the transconductor replica's strings moved 20 mV from one to the other but left one seed at ss_085C_1v70 with 31 mV of transconductor margin. The sinks are now w 25 (five 5 um fingers a unit) with no lift, and the LO buffer's common-mode resistor fell from 40 to 28 ohm to raise the source node by 30 mV. Sinks keep 74 mV and the transconductor 78 mV or more over the corners and the seeds (chain bench, schematic). The injection cascode's margin at the fast and hot crossing corner falls by the same 30 mV (`runs/crossings.md`).
- The sinks and a 65 MHz high-pass ahead of the transconductor gates did not bring the transistor IIP2 to +30 dBm at every seed (attempt 1: 20.4 to 50.0 dBm over ten seeds, schematic, with the one-unit sink replica). At seed 10 the seed's quad offsets alone on a die without mismatch gave 20.9 dBm with the real sinks and 21.1 dBm with ideal current sinks in their place, while the output's common-mode IM2 fell from 157 to 36 uV. The offset difference therefore passes a second-order current that the sinks do not carry. Twice the quad width (attempt 2) gave +1.2 dB with the same offsets, and 20% more LO drive (attempt 3) +1.5 dB, which fits the quad's own second order, the RF current modulating each pair's switching, that falls only with the square root of the quad's size and with the crossing slope. Neither was kept: the wider quad takes follow margin and the LO slope must stay within 10% for the LO buffer that is rebuilt next. The row stays open in `signoff/pending` with its best figure (`runs/decomposition.md`, `runs/mismatch.md`).

## Layout

- Widening the degeneration units to 2 um left four poly contacts of the resistor heads outside the npc layer, which LVS reported as open contacts. The npc strip now extends half a resistor width plus 0.1 um past the outer units.
- The mixer core's configuration first listed every block of the chain as a cell, so its conversion gain row was judged met only on the schematic, as the other blocks have no layout. It now lists the core alone and includes the other blocks' netlists as SPICE.
- The redrawn core left 30.3 fF of wiring on `sp` and 29.0 fF on `sn` against 12 fF (chain bench at ss_085C_1v70, extracted core). About 12 fF of it is the cascode's own straps (7.1 fF to `injp`, 5.3 fF to `vbinjc`) and 3.9 fF is `sp` to `sn`. Only a narrower cascode would cut the straps, which is a size change, so the budget line stays open.
- The core first failed LVS after the sinks grew to five fingers a unit, because the drawing still had three (W 225 against 375 um a side). The sinks are now drawn as mirrored pairs around a shared source in three rows of five, with dummies at the row ends.
- An rc extraction put each degeneration head at 27 to 35 ohm, about 5% of its unit, against 14.5 ohm for its ten contacts. The poly between the body marker and the first contact row (about 11 ohm) and a single via on each top head (4.5 ohm) made the rest. The contacts now sit on the marker's edge and four vias join each top head, which gives 16 to 18 ohm.

## Front end

- The first front end had a noise factor of 5.08 dB at ss_085C_1v70 referred to 290 K, which left almost nothing of the 7 dB noise row for the mixer. The balun's NMOS sink and M1's added gate-source capacitance were the largest terms. A poly sink, a wider M1 with 0.15 pF added instead of 0.4 pF, and 9 nH of Lg brought it to 3.29 dB, with 3 dB more gain to the transconductor gates.
- Attempts that did not survive:
  - The common-gate half cut to 0.5 mA and then 0.35 mA. F_fe fell to 2.76 dB at tt, but the LNA's signal current exceeded the common-gate device's bias, and a -28 dBm two-tone showed 4.7 dB of gain expansion and an IIP3 of -19.9 dBm at the gates.
  - One wide sink resistor, unlike the narrow unit that sets vbcg. The common-gate current ran 0.77 to 0.82 mA and the output imbalance spread 1.8 dB over the corners.
  - The common-gate device and its replica at L 0.3. The current tracked within 3%, but the imbalance still spread 1.4 dB and vbcg kept only 0.457 V below VDD at ss_m20C_1v70.
  - Sixteen common-gate fingers with a four-unit sink. The imbalance reached 2.0 dB and the phase error 11 degrees at ss_085C_1v70.
  - A 0.25 pF gate-source MIM with 8.5 nH of Lg and 0.75 nH of Ls, which gave S11 of -18.0 dB at tt against -19.4 dB for the chosen network.

- The gain pin stepped the conversion gain by 2.04 dB at tt (31.43 to 29.39 dB, `chain_low_gain`), against the 15 dB row. The steering cascode was half of M2, sized for a 2 dB step on the DC split, and its gate, held only by the minimum inverter, followed `mid` through its Cgs at RF. It is now six times M2, so M2 keeps a seventh of the DC current, with 21 pF on its gate, over ten times its Cgs. The step reads 15.68 to 15.80 dB over the four corners (`chain_low_gain`, signoff sim at the four corners, extracted core, schematic rest). High gain fell 0.90 dB at tt (31.43 to 30.53 dB) to the off device's capacitance on `mid`, and the supply power rises 0.48 mW at tt in low gain as M1's current rises with `mid`. The steering device also raised the noise estimate from 5.02 to 5.75 dB at ss_085C_1v70 (fresh-clone CI runs at 7a15302 and 4a06962), still under the 7 dB row.

## Benches

- The chain bench's output began at 200.01 ns with `.options interp`, so a window from 200 ns lay outside the record. The saved record now starts at 199 ns.
- A command bench receives a netlist that holds a cell twice when two listed blocks use it (`coil`), and ngspice then misread the coil's parameters. The noise bench keeps the first copy of each subcircuit.
- The quad offset transfer's known answer (design review T5) does not hold. 50 fF at the source node raised the transfer by 0.033 V/V at tt against 0.19 V/V from 2 C f_LO R_L. The case stays in the noise bench as a listed miss.
- On the extracted core the mismatch bench failed at nine of ten seeds (the pair's currents never crossed in the sweep). It counted a finger whose drain and source extraction had swapped with a negative current, while ngspice gives a MOS's [id] in its conducting direction either way (checked in .op on a swapped nfet_01v8_lvt). Every finger now counts positive.
- In the fresh-clone CI run at 42033bb the noise bench ran past its 30-minute time-out at three corners. It takes about 20 minutes at a corner beside a few other benches, and CI's full load, with the model builds' pin sweeps now four times finer, stretched it past 30. The bench's own time-outs are gone, and the bench itself is shorter (`runs/noise_cut.md`): about 5 CPU-minutes a run, its IF gain from a 140 ns run at a 10 MHz IF. A bench now runs one simulation at a time under `signoff run`, because running three beside every other bench oversubscribed the machine and inflated each run's processor time by about half (`runs/run_cost.md`).
- The recorded curves bench ran past its 60 minutes beside `make corners` and a CI run, with 28 transients of 200 ns settling each. The curves now settle 40 ns, as the chain bench does, and `make curves` runs three of their decks at once.
- A core handed to a bench as its own netlist file reaches `$SIGNOFF_NETLIST` through an `.include` line, and the benches' netlist reader missed it ("mixer_core is not in the netlist"). The reader now follows `.include` lines.

## Model

- The first model read 31.33 dB at tt against 30.12 dB on the transistors (`model_gain`, extracted core). The front end, the transconductor and the source node divider matched the transient within 0.05 dB, but the quad passed 1.17 of the side's RF current to the IF where the transient showed 1.03. The quad's DC split follows tanh(v / Vk), while a small change of the side current splits by the devices' conductances, which is softer out of weak inversion. Vk now goes as the side current to a power beta, fitted to the quad's own conductance split in the held-LO sweep (0.35 at tt). The error fell to 0.58 dB, and to 0.38 to 0.60 dB over the four corners.
- Two tones on a card with every polynomial term at zero still showed IM3 near -90 dBc and odd IF harmonics. Two causes, both numerical: the LO frequency was written with nine digits, about 10 Hz off, so the IF tones leaked over the 5 us window, and ngspice's step control followed the signal, which turned the time steps themselves into a distortion. The LO now has 17 digits and `trtol=1000` holds every step at 2 ps.
- With reltol 1e-7 the IM3 at -50 dBm a tone read 5.5 dB low, and the slope check failed (2.2 and then 1.5 dB per dB). At 1e-9, and at 1e-7 with 1 ps steps, IM3 agrees within 0.1 dB and rises 3.0 dB per dB. The decks run at 1e-9, about 45 s for a 5 us record.
- The model's IIP3 at tt was then 2.05 dB above the transistors' under the same two tones at LO+10 and LO+12 MHz (-12.43 against -14.48 dBm), over the 2 dB of `iip3_model_difference`. A transient with the gates and the LNA output saved put the transistor front end at -9.5 dBm at the transconductor gates and the mixer core near -12.8 dBm, where the model's core alone gave -5.5 dBm. A DC map of the whole core, the gate differential swept at 13 held LO levels, gives -14.7 dBm quasi-statically over the measured LO, while the model's core law gives -5.2 dBm: Vk's power law, fitted at the bias, makes the quad's third-order term expansive and small. ln Vk now also carries a curvature in the log of the side current, fitted so that the model's core matches the map's third-order conversion (0.7 at tt). The IIP3 difference became -1.48 dB and the P1dB difference -0.52 dB.
- The bounded Vk law (a floor plus a power of the side current, fitted from held-LO sweeps) took the place of the curvature fitted to the core map, and the model's core became about 5 dB more linear than the transistors' DC map. On the core with sinks the model's IIP3 then read 4.04 dB and its P1dB 2.61 dB above the transistors at tt (`linearity`), over the 2 dB rows. The transconductor's a3 is now scaled so that the model's core law meets the DC map's IIP3, which brought the differences to +0.88 and +0.79 dB.
- On the core with sinks the model's gain read 1.19 dB under the transistors at ss_m20C_1v70 and 1.15 dB at ss_085C_1v70, over the 1 dB of `model_agreement`. The sinks' drains put a few hundred fF on the transconductor sources, which bypass part of the 240 ohm degeneration at 2.15 GHz, while the transconductor law is swept in DC. The law is now scaled by the transconductor's gate-source share at 2.15 GHz over its share in DC, from the front end's .ac, and the errors fell to 0.36 and 0.20 dB.
- With the sinks, the held-LO sweep that sets one side at twice its bias leaves the other side with almost no current, where a pair has no Vk, and the two-parameter law missed that point by 4.1% against its 3% check. Points below the swept range (0.1 to 2 times the bias) are no longer fitted, and the law fits the rest within 0.3%.
- A balun law swept with the LNA's current driven into the common-gate source gave g2 = +2.53 /V and g3 = +13.6 /V^2 at tt against -0.47 and -4.6 from the forced voltage, and put the model's IM3 at the transconductor gates at -57.7 dBc against -71.1 dBc on the transistors, with `p1db_model_difference` at +3.80 dB. The forced-voltage law stays on the card and the driven law is printed beside it. A memoryless DC law probably cannot reach the gate figure, which was not confirmed.
