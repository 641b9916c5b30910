# Block parameters

These were measured at tt_027C_1v80 on decks of the whole capsiro_i, with the mixer core as simulated by the chain bench.

| Name | Value | Unit | Meaning |
|---|---|---|---|
| input_gain | 1.2443 | V/V | gate-source voltage of M1 over the source EMF, bandpass peak |
| input_f0_hz | 1.8729e+09 | Hz | centre of the input stage's bandpass |
| input_q | 1.5262 |  | Q of the input stage's bandpass |
| input_fit_error_db | 0.0019067 | dB | worst error of the input stage's bandpass from 2110 to 2170 MHz |
| lna_gain | 2.3749 | V/V | LNA output over M1's gate-source voltage, bandpass peak |
| lna_f0_hz | 2.0141e+09 | Hz | centre of the LNA stage's bandpass |
| lna_q | 0.52756 |  | Q of the LNA stage's bandpass |
| lna_fit_error_db | 1.5008e-05 | dB | worst error of the LNA stage's bandpass from 2110 to 2170 MHz |
| balun_gain | 3.0197 | V/V | differential transconductor gate voltage over the LNA output, bandpass peak |
| balun_f0_hz | 1.188e+09 | Hz | centre of the balun stage's bandpass |
| balun_q | 0.16963 |  | Q of the balun stage's bandpass |
| balun_fit_error_db | 3.0137e-06 | dB | worst error of the balun stage's bandpass from 2110 to 2170 MHz |
| front_gain_2150 | 8.0206 | V/V | differential transconductor gate voltage over the source EMF at 2150 MHz |
| lna_vgs_v | 0.79833 | V | gate-source voltage of M1 at the operating point |
| lna_id_a | 0.0029712 | A | drain current of M1 at the operating point |
| lna_g1_s | 0.037142 | S | a1 of M1's drain current against its gate-source voltage |
| lna_g2_per_v | 4.1101 | 1/V | a2/a1 of M1's drain current law |
| lna_g3_per_v2 | -1.4272 | 1/V2 | a3/a1 of M1's drain current law |
| balun_g1 | 3.5756 | V/V | a1 of the balun's low-frequency law, v(dcg) - v(dcs) against the common input |
| balun_g2_per_v | -0.47047 | 1/V | a2/a1 of the balun's law |
| balun_g3_per_v2 | -4.6048 | 1/V2 | a3/a1 of the balun's law |
| balun_input_ohm | 76.007 | ohm | the balun's input resistance at the common-gate source, at DC |
| balun_driven_g2_per_v | 2.5304 | 1/V | a2/a1 of the balun's law with a current driven into the common-gate source |
| balun_driven_g3_per_v2 | 13.574 | 1/V2 | a3/a1 of that law, against the current times the input resistance |
| tc_bias_v | 1.1666 | V | transconductor gate voltage at the operating point |
| tc_p_a | 0.0015178 | A | transconductor current of side p at the bias |
| tc_n_a | 0.0015178 | A | transconductor current of side n at the bias |
| quad_p_a | 0.00056841 | A | quad current of side p (q1 and q2) at the bias |
| quad_n_a | 0.00056841 | A | quad current of side n (q3 and q4) at the bias |
| tc_g1_p_s | 0.0044529 | S | a1 of side p's transconductor current against its own gate voltage, scaled to RF |
| tc_g2_p_a_per_v2 | -0.0006711 | A/V2 | a2 of side p's transconductor current law |
| tc_g3_p_a_per_v3 | -0.015537 | A/V3 | a3 of side p's transconductor current law, scaled to the core map |
| tc_g1_n_s | 0.0044529 | S | a1 of side n's transconductor current against its own gate voltage, scaled to RF |
| tc_g2_n_a_per_v2 | -0.0006711 | A/V2 | a2 of side n's transconductor current law |
| tc_g3_n_a_per_v3 | -0.015537 | A/V3 | a3 of side n's transconductor current law, scaled to the core map |
| tc_fit_low_v | -0.06 | V | lower end of the gate swing over which the transconductor laws are fitted |
| tc_fit_high_v | 0.06 | V | upper end of that swing |
| clip_width_a | 2.5846e-05 | A | width w of the quad side's clip w ln(1 + exp(x / w)) near cut-off |
| source_c_p_f | 1.0686e-13 | F | capacitance on the quad source node sp, devices from .op and extracted wiring |
| source_c_n_f | 1.0559e-13 | F | capacitance on the quad source node sn |
| source_g_p_s | 0.0069431 | S | gm + gmbs + gds of the conducting quad device on sp |
| source_g_n_s | 0.0069431 | S | gm + gmbs + gds of the conducting quad device on sn |
| quad_vk_12_v | 0.12778 | V | Vk of the q1, q2 pair's tanh law against v(lop) - v(lon) |
| quad_vk_34_v | 0.12778 | V | Vk of the q3, q4 pair's tanh law |
| quad_offset_12_v | -3.6299e-09 | V | offset of the q1, q2 pair's tanh law |
| quad_offset_34_v | -3.6299e-09 | V | offset of the q3, q4 pair's tanh law |
| quad_fit_error | 0.019693 |  | worst miss in k of the two tanh laws where |k| < 0.8 |
| quad_beta_12 | 0.34094 |  | d ln Vk / d ln I of the q1, q2 pair at the bias, from its small-signal split |
| quad_beta_34 | 0.34094 |  | d ln Vk / d ln I of the q3, q4 pair at the bias, from its small-signal split |
| quad_vk_sub_v | 0.081196 | V | Vk of the quad's law as the side current falls to zero, near 2 n Vt |
| quad_vk_power | 0.92211 |  | power of the side current in Vk less quad_vk_sub_v |
| quad_vk_law_error | 0.0026459 |  | worst relative miss of that law over the held-LO sweeps at 0.1 to 2 times the bias |
| core_iip3_v | 1.2293 | V | gate-referred IIP3 amplitude of the core's DC map, quasi-static over the measured LO |
| law_iip3_v | 1.9754 | V | the same amplitude from the model's core law before its a3 is scaled |
| tc_g3_core_scale | 2.6303 |  | scale on both transconductor sides' a3 that gives the core law the core map's IIP3 |
| tc_rf_scale | 1.0764 |  | transconductor's gate-source share at 2.15 GHz over that in DC, applied to its whole law |
| lo_diff_1_v | 0.30235 | V | LO fundamental of v(lop) - v(lon), amplitude |
| lo_diff_3_v | 0.023305 | V | third harmonic of v(lop) - v(lon), amplitude |
| lo_diff_3_deg | -70.166 | deg | phase of the third harmonic, arg P3 - 3 arg P1 |
| lo_cm_v | 1.5134 | V | mean of (v(lop) + v(lon)) / 2 |
| lo_cm_2_v | 0.0090964 | V | second harmonic of the gates' common mode, amplitude |
| lo_cm_2_deg | -65.194 | deg | phase of the common mode's second harmonic, arg P2 - 2 arg P1 |
| load_p_ohm | 898.62 | ohm | load resistance on ifp at the operating point |
| load_n_ohm | 898.62 | ohm | load resistance on ifn at the operating point |
| out_c_p_f | 3.4527e-14 | F | capacitance on ifp without the 1 pF bench load |
| out_c_n_f | 3.4322e-14 | F | capacitance on ifn without the 1 pF bench load |
| vdd_v | 1.8 | V | supply |
