Design review
=============

The plan was reviewed four times by reading and hand calculation: before any circuit existed (R1 to R6), against the specification (S1, S2), against the operating points of the first netlists (T1 to T5), and before the core was drawn and the model built (U1 to U8). Each finding was carried into the plan. The last column names the bench row or test that now covers the case. A row of the project's own configuration is named as ``bench.figure``.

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

Two of these cases did not hold as written once the benches ran:

- The known answer of T5 expects 50 fF at a quad source node to raise the offset transfer by 2 C f_LO R_L, 0.19 V/V at tt. The noise bench measures 0.033 V/V at tt and misses by 78 to 84% at every corner. With 300 fF the rise is 0.40 V/V against 1.15 V/V. While the node follows the gates, both quad devices conduct at the crossing and share the moved charge, so the full 2 C f_LO per volt appears only once the node begins to slew. The row stays in as a listed miss. The frozen-LO case (``transfer_frozen_answer``) checks the offset and averaging path against .op instead.
- S1 predicted that the source node's charge would dominate the quad's flicker transfer. The measured transfer in the running LO (0.78 to 0.97 V/V) is about a third of the frozen transfer at the crossing (2.5 to 3.3 V/V), and the charge term is the smaller share of it in this design.
