Design review
=============

The plan was reviewed six times, by reading and hand calculation and, for the last two, with short simulations: before any circuit existed (R1 to R6), against the specification (S1, S2), against the operating points of the first netlists (T1 to T5), before the core was drawn and the model built (U1 to U8), against the first revision as built (V1 to V13), against the second revision's plan (W1 to W5), against the second revision's results (X1 to X6) and against the third revision's plan (Y1 to Y5). The cases of the IIP2 over mismatch (X2, X3, Y1 to Y4) are open and stand in ``signoff/pending``. Each finding was carried into the plan. The last column names the bench row or test that now covers the case. A row of the project's own configuration is named as ``bench.figure``.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LNA input resonates near 2.5 GHz with under 5 nH on chip, S11 near -7 dB at tt
     - binding row s11
     - Lg and Ls sized with the pad, the coil end capacitance and the DC block (now 9 nH and 0.7 nH with a 0.15 pF gate-source MIM)
     - sparam bench, s11 at every corner
   * - R2
     - a plain power average of frozen phases passes commutated flicker to the IF
     - binding rows nf_dsb, flicker
     - signed flicker transfer averaged before squaring, plain averages printed beside
     - noise bench (``nf_plain_db`` and ``flicker_rise_plain_db`` printed beside), ``tests/test_noise.py`` known-answer cases
   * - R3
     - 16 phases undersample the quad crossing, and a DC block stops the freeze
     - flicker
     - 64 phases, no DC block in the frozen runs, 5 mV phase-target check
     - noise bench, row ``phase_freeze``
   * - R4
     - injection sources too noisy and too slow for the quad source node
     - nf_dsb at ss_085C_1v70
     - injection overdrive near 0.5 V with a PMOS cascode, more gain ahead of the mixer
     - noise bench at every corner, chain bench rows ``quad_current_low`` and ``quad_current_high``
   * - R5
     - a model without device capacitance reads 1.9 to 2.6 dB high
     - model_agreement
     - linear response fitted from .ac, .op capacitances kept
     - ``model_gain`` at every corner (0.38 to 0.60 dB); the quad's switching slope also follows its side current, without which the model read 1.2 dB high
   * - R6
     - a model without the balun's nonlinearity and the quad's clipping is optimistic
     - iip3, p1db
     - balun gm law, quad current clipped at zero, 3:1 slope check
     - ``model_iip3`` at every corner with the slope check, ``model_p1db``, and the clip's compression against a node-equation reference in ``tests/test_model.py``
   * - S1
     - a frozen phase is a DC point and misses the charge that a gate offset moves through the quad's source node, so quad flicker may read low
     - flicker
     - each quad device's flicker is scaled by its offset transfer measured in the LO transient
     - noise bench, ``quad_transfer`` beside ``quad_frozen_transfer``
   * - S2
     - .noise holds the 50 ohm source at the die temperature, so at 85 C a printed 7.0 dB is really 7.7 dB
     - nf_dsb
     - source terms referred to 290 K while the circuit stays at the corner temperature
     - noise bench (``nf_fe_db``), ``tests/test_noise.py`` case at 85 C
   * - T1
     - at ss_085C_1v70 the 290 K referral and the mixer's flicker at 1 MHz together leave no room in the noise row
     - nf_dsb
     - quad sized for flicker, more gain ahead of the mixer
     - noise bench at every corner
   * - T2
     - the transconductor leaves saturation at each LO crossing at ss_m20C_1v70
     - conv_gain
     - quad-gate common mode raised, least margin over the LO period printed
     - chain bench row ``tc_saturation`` (50 mV or more) at every corner, and ``tc_saturation_mismatch`` over ten seeds at tt and ss_085C_1v70
   * - T3
     - the planned LO swing breaks the source node's follow condition, which the quad-current floor cannot see
     - flicker, conv_gain
     - LO load sized so the worst corner stays under 0.8 of the follow limit
     - chain bench row ``follow_margin`` (1.2 or more) at every corner, and ``follow_margin_mismatch`` over ten seeds at tt and ss_085C_1v70
   * - T4
     - the quad current is a difference of two currents, so a transconductor error reaches it nearly three times larger
     - flicker
     - injection derived from the transconductor's own replica, quad current bounded on both sides
     - chain bench rows ``quad_current_low`` and ``quad_current_high`` (0.49 to 0.63 mA a side) at every corner, and their mismatch rows over ten seeds at tt and ss_085C_1v70
   * - T5
     - a 1 mV gate offset is below what the transient resolves
     - flicker, nf_dsb
     - offsets of plus and minus 10 mV with tight tolerances, a 5 mV linearity check and a known-answer case
     - noise bench rows ``transfer_linearity``, ``transfer_frozen_answer`` and ``transfer_known_answer``
   * - U1
     - extraction renumbers devices and splits fingers, so benches that name core devices by instance break
     - every row on the extracted core
     - benches find core devices by their nets in ``$SIGNOFF_NETLIST`` and sum each group's fingers (``capsiro/netlist.py``)
     - chain and noise command benches, ``tests/test_netlist.py`` and ``tests/test_benches.py``; on the schematic before the layout the new benches gave the old figures at tt (noise identical, chain within 0.3%)
   * - U2
     - model IIP3 tones at -40 and -34 dBm lie past the cubic region
     - iip3
     - two levels of -50 dBm or less, 6 dB apart, with the 3 dB per dB check
     - ``model_iip3`` at -56 and -50 dBm a tone, failing unless IM3 rises 3 dB per dB within 0.5
   * - U3
     - one n-well for every PMOS shorts each injection device through its cascode's body
     - LVS of the core
     - the injection pair in a well on vdd, each cascode in its own well tied to its source, mirrored
     - LVS in ``signoff/mixer_core.toml``
   * - U4
     - the drawn source node's wiring eats the follow margin at ss_085C_1v70
     - follow_margin on the extracted core
     - quad between the transconductor row and the cascodes, ``c_node_ff`` printed, seeds at ss_085C_1v70 too; the drawn wiring came to 34 fF against a 12 fF budget, so a 0.1 pF capacitor across the quad gates slows the LO edges and the injection replica returns the quad current
     - chain bench rows ``follow_margin`` and ``quad_current_low`` at every corner, and their mismatch rows at tt and ss_085C_1v70, on the extracted core
   * - U5
     - a block deck at a seed is another die than the chain at that seed
     - iip2
     - every per-seed figure from decks of the whole ``capsiro_i``
     - mismatch and two-tone benches (``runs/mismatch.md``), and ``model_iip2``, which builds the model at each seed from decks of the whole chain and prints its DC output offset beside the chain's
   * - U6
     - a fault planted in the drawn core's netlist reaches no simulation
     - the model fault
     - the model's fault goes in a block that stays schematic
     - ``tests/faults/balun_bias_width.patch``, a bias slip that starves the balun's common-gate half and fails ``iip3`` (-25.7 dBm on the model at tt)
   * - U7
     - a dB difference meets a lone maximum by its sign
     - model_agreement
     - agreement printed as a magnitude with the signed value beside, and a test with a model 2 dB low
     - ``model_gain`` prints ``gain_error_db`` with ``gain_error_signed_db`` beside, and ``tests/test_model.py`` feeds it a model 2 dB low
   * - U8
     - agreement on gain alone says nothing about a linearity model
     - iip3
     - transistor and model IIP3 and P1dB side by side at tt, differences bounded at 2 dB
     - ``linearity`` bench at tt, own rows ``iip3_model_difference`` and ``p1db_model_difference`` (-2 to 2 dB); before the quad law took its curvature from a DC map of the core, the model's IIP3 read 2.05 dB high
   * - V1
     - the quad's gate resistance is about 170 ohm a device and nothing simulates it
     - nf_dsb, IIP2
     - 3 um fingers contacted at both ends
     - ``layout/mixer_core.py`` asserts 17 ohm a device at typical, 24 ohm at the high corner; an rc extraction gives 46 ohm from the LO port, under 50
   * - V2
     - the degeneration heads add about 16% that no netlist holds
     - conv_gain, quad current
     - two contact rows a head on the body marker, every generic poly resistor outside the core with its heads from ``mrcp1``, and the degeneration between the sinks carrying no DC
     - ``tests/test_heads.py`` on every schematic block; an rc extraction puts a drawn head at 16 to 18 ohm (2.7% of the unit); the drawn core's heads are in no simulated netlist (``signoff/pending``)
   * - V3
     - every port is buried, so the route above decides the offset
     - IIP2
     - cascodes beside the quad with no jumpers on sp and sn, ports on the cell's edges, LO at the top and IF on the flanks, mirror-symmetric
     - LVS in ``signoff/mixer_core.toml`` and ``chain.c_node_ff``
   * - V4
     - the 12 fF wiring budget on the source node is out of reach as floorplanned
     - follow margin
     - the V3 floorplan; the rest is the cascode's own straps
     - ``chain.c_node_ff`` and the ``follow_margin`` rows; 30.3 and 29.0 fF of wiring stay open in ``signoff/pending``
   * - V5
     - the balun law is swept with a voltage forced where the LNA drives a current
     - iip3
     - the current-driven sweep is built and printed beside the carded law; carding it put ``p1db_model_difference`` at +3.8 dB, so the forced-voltage law stays on the card
     - ``blocks`` prints ``balun_driven_g2_per_v`` and ``balun_driven_g3_per_v2``; ``linearity`` prints IM3 at the transconductor gates for both
   * - V6
     - the quad's Vk law grows without bound as the current falls
     - p1db
     - Vk = floor + (bias - floor) x ratio^power, fitted from held-LO sweeps at 0.1 to 2 times the bias
     - ``blocks`` fails when the law misses the sweeps by over 3%; ``p1db_model_difference`` at tt
   * - V7
     - the model's IIP2 was never held to the transistors
     - iip2
     - the model run at each seed under the transistor stimulus
     - ``capsiro/iip2agreement.py`` (``make iip2-agreement``, ``tests/test_iip2agreement.py``); its per-seed row stays out of CI for its 12 to 16 minutes a seed (``signoff/pending``), and seed 1 read 3.7 dB apart
   * - V8
     - the P1dB sweep starts above the row's limit
     - p1db
     - sweep from -45 dBm in 1 dB steps
     - ``tests/test_model.py`` reads a compression point of -31 dBm
   * - V9
     - the model's two-tone measurement has no known answer
     - iip3, iip2
     - a card with one cubic law and a hard-switched LO, and a quad offset case
     - ``tests/test_model.py``: -18.17 against -18.16 dBm, slope 3.00; +10.81 against +10.83 dBm, slope 1.99
   * - V10
     - a failed operating point passes silently
     - every bench
     - gmin and source stepping failures and the transient operating point fail the run
     - ``capsiro/ngspicelog.py``, ``tests/test_ngspicelog.py``
   * - V11
     - the chain deck types the RF source's EMF
     - conv_gain
     - the stimulus is written from the power in code and checked before the run
     - ``tests/test_benches.py`` fails a doubled EMF
   * - V12
     - the noise bench reads its gain after 60 ns
     - nf_dsb, flicker
     - phase targets and IF gain after 200 ns, as the chain bench
     - noise bench
   * - V13
     - nothing validates the quad's flicker transfer with the LO running
     - flicker
     - the transfer at 20% more LO drive against the nominal transfer scaled by the inverse of the crossing slope
     - own row ``transfer_slope_answer`` (10%); ``transfer_known_answer`` stays a listed miss
   * - W1
     - neither planned way of blocking the transconductor's common mode fits the stack
     - iip2, tc_saturation
     - two sinks, 15 units of w 25 (L 0.5) a side, the degeneration between the sources, 28 ohm in the LO buffer's common mode
     - rows ``tc_saturation``, ``sink_saturation`` and their seed rows; noise estimate at every seed in ``runs/mismatch.md``
   * - W2
     - the offset difference explains only part of the IIP2 spread
     - iip2
     - decomposition at seeds 3, 8 and 4; a 65 MHz high-pass ahead of the transconductor gates
     - ``runs/decomposition.md``: the transconductor imbalance passes the common mode like an offset difference, and the gate products are worth 1.2 dB at most; the remaining IM2 follows the quad's own second order (``doc/failures.md``)
   * - W3
     - steering sized by the DC split gives a 10 to 14 dB step
     - gain step
     - steering cascode six times M2, 21 pF on its gate (over ten times its Cgs)
     - rows ``gain_step`` (15.68 to 15.80 dB over the corners), ``s11_low_gain``, ``stability_k_low_gain``, ``stability_delta_low_gain`` and ``iip3_low_gain_rise``; M1's current in low gain shown by the chain bench's power
   * - W4
     - a limiting LO buffer does not hold the crossing slope
     - follow margin at high LO drive
     - a 0.5 mA pre-amplifier that limits from about -4 dBm ahead of a 2 mA limiter with 280 ohm loads, and 0.45 pF from each quad gate to ground in place of the capacitor across them, so the edge is a ramp of the tail current into the gate node and the common mode is held
     - rows ``lo_low_gain_difference``, ``lo_high_gain_difference`` and ``follow_margin_lo_high`` at the four corners and ``follow_margin_lo_high_mismatch`` over the seeds; the crossing slope moves 4% from -5 to +5 dBm at tt (``doc/failures.md``)
   * - W5
     - generic poly resistors carry no heads
     - tc_saturation, LO drive
     - heads from ``mrcp1`` and the contact count on every generic unit outside the core, short units widened
     - ``tests/test_heads.py`` and the chain bench's rows on those netlists
   * - X1
     - a CI run costs 647 CPU-minutes and its noise bench's own time-out fires under load
     - every landing on a 2-core machine
     - one bench for each simulation, gain transients of 40 ns settling and one IF period, seed rows on short operating transients, a cheap model build, the noise bench's IF gain at a 10 MHz IF, the balun fault on the S-parameter bench, no time-out in seconds inside a bench
     - the CPU time that ``make test`` prints by bench and ``.ci/run`` for the whole run; ``runs/run_cost.md``, ``runs/model_cut.md`` and ``runs/noise_cut.md`` hold each cut's figures against the long bench's
   * - X2
     - the model has no path for the IM2 that the transistors show once the sinks block the common mode
     - iip2
     - open: a source node that dips at each crossing, the loads' mismatch and the sinks' output resistance in the model
     - ``signoff/pending`` (model/im2_mechanisms)
   * - X3
     - the open IIP2 item named the quad's own second order, so its attempts missed the levers
     - iip2
     - open: the item now names the source nodes' charge, the load mismatch and the common mode that the sinks leave
     - ``signoff/pending`` (mixer/iip2_transistor_seeds), ``runs/mismatch.md``
   * - X4
     - the documents carried figures that no run of the landed design made
     - datasheet, README
     - one CI run at the landed commit feeds the README, the datasheet and ``make corners``; the datasheet writer refuses a tree with uncommitted changes
     - ``tests/test_datasheet.py``
   * - X5
     - the quad current's upper bound is not run with mismatch at the fast corner
     - quad_current_high
     - seed rows at ff_m20C_1v90 (upper bound) and ss_m20C_1v70 (lower bound); ff_m20C_1v90 seed 10 read 0.6302 mA, so the injection replica is 1.7% narrower
     - ``operating.quad_high_ma`` and ``operating.quad_low_ma`` over ten seeds at those corners (``doc/failures.md``)
   * - X6
     - benches passed figures to each other through a cache in ``build/shared``
     - every row that read a cached figure
     - the cache is gone; the chain bench runs the nominal, low-gain and LO-drive transients itself, the linearity bench both gain states, and each model bench its own build
     - ``tests/test_run_folder.py`` runs every command bench and fails on a read or write outside its run folder and the sources
   * - Y1
     - the IM2 levers were ranked one at a time, while the terms add as phasors
     - iip2
     - open: phasor decomposition at seeds 1, 5, 7, 9 and 10 before any lever is bounded
     - ``signoff/pending`` (mixer/iip2_transistor_seeds)
   * - Y2
     - a narrower injection cascode breaks the quad current window and starves the injection
     - quad_current_high
     - open: no narrowing yet; injection and cascode saturation rows come with it
     - ``chain.inj_sat_margin_v`` and ``chain.cas_sat_margin_v`` printed at every corner, no row yet
   * - Y3
     - longer or cascoded sinks do not fit the stack
     - sink_saturation, tc_saturation
     - open: bounded with ideal sinks first
     - rows ``sink_saturation`` and ``tc_saturation`` and their seed rows
   * - Y4
     - a planted-case row can fail with an exact model and pass with a wrong one
     - the model's planted-case rows
     - open: plant values 20 dB above the unplanted die or compare phasors
     - ``signoff/pending`` (model/im2_mechanisms)
   * - Y5
     - the listed cuts alone leave CI near 240 CPU-minutes
     - every landing on a 2-core machine
     - gain transients of their measured settling plus one IF period, the noise bench's IF gain from a 140 ns run once the IF response was shown flat, and a per-bench table of CPU time
     - the CPU time by bench that ``make test`` prints

Two of these cases did not hold as written once the benches ran:

- The known answer of T5 expects 50 fF at a quad source node to raise the offset transfer by 2 C f_LO R_L, 0.19 V/V at tt. The noise bench measures 0.033 V/V at tt and misses by 78 to 84% at every corner. With 300 fF the rise is 0.40 V/V against 1.15 V/V. While the node follows the gates, both quad devices conduct at the crossing and share the moved charge, so the full 2 C f_LO per volt appears only once the node begins to slew. The row stays in as a listed miss. The frozen-LO case (``transfer_frozen_answer``) checks the offset and averaging path against .op instead.
- S1 predicted that the source node's charge would dominate the quad's flicker transfer. The measured transfer in the running LO (0.78 to 0.97 V/V) is about a third of the frozen transfer at the crossing (2.5 to 3.3 V/V), and the charge term is the smaller share of it in this design.
