# Block parameters

These were measured at tt_027C_1v80 on decks of the whole capsiro_i, with the mixer core as simulated by the chain bench.

| Name | Value | Unit | Meaning |
|---|---|---|---|
| input_gain | 1.2602 | V/V | gate-source voltage of M1 over the source EMF, bandpass peak |
| input_f0_hz | 1.8771e+09 | Hz | centre of the input stage's bandpass |
| input_q | 1.6007 |  | Q of the input stage's bandpass |
| input_fit_error_db | 0.0021054 | dB | worst error of the input stage's bandpass from 2110 to 2170 MHz |
| lna_gain | 2.6266 | V/V | LNA output over M1's gate-source voltage, bandpass peak |
| lna_f0_hz | 2.4239e+09 | Hz | centre of the LNA stage's bandpass |
| lna_q | 0.47378 |  | Q of the LNA stage's bandpass |
| lna_fit_error_db | 1.0769e-06 | dB | worst error of the LNA stage's bandpass from 2110 to 2170 MHz |
| balun_gain | 3.14 | V/V | differential transconductor gate voltage over the LNA output, bandpass peak |
| balun_f0_hz | 9.7976e+08 | Hz | centre of the balun stage's bandpass |
| balun_q | 0.14562 |  | Q of the balun stage's bandpass |
| balun_fit_error_db | 2.1984e-06 | dB | worst error of the balun stage's bandpass from 2110 to 2170 MHz |
| front_gain_2150 | 9.1771 | V/V | differential transconductor gate voltage over the source EMF at 2150 MHz |
| lna_vgs_v | 0.79833 | V | gate-source voltage of M1 at the operating point |
| lna_id_a | 0.0029712 | A | drain current of M1 at the operating point |
| lna_g1_s | 0.037142 | S | a1 of M1's drain current against its gate-source voltage |
| lna_g2_per_v | 4.1101 | 1/V | a2/a1 of M1's drain current law |
| lna_g3_per_v2 | -1.4273 | 1/V2 | a3/a1 of M1's drain current law |
| balun_g1 | 3.5928 | V/V | a1 of the balun's low-frequency law, v(dcg) - v(dcs) against the common input |
| balun_g2_per_v | -0.46833 | 1/V | a2/a1 of the balun's law |
| balun_g3_per_v2 | -4.6143 | 1/V2 | a3/a1 of the balun's law |
| tc_bias_v | 1.1568 | V | transconductor gate voltage at the operating point |
| tc_p_a | 0.0015799 | A | transconductor current of side p at the bias |
| tc_n_a | 0.0015799 | A | transconductor current of side n at the bias |
| quad_p_a | 0.00059798 | A | quad current of side p (q1 and q2) at the bias |
| quad_n_a | 0.00059798 | A | quad current of side n (q3 and q4) at the bias |
| tc_g1_p_s | 0.0039296 | S | a1 of side p's transconductor current against its own gate voltage |
| tc_g2_p_a_per_v2 | 0.0005271 | A/V2 | a2 of side p's transconductor current law |
| tc_g3_p_a_per_v3 | -0.0033111 | A/V3 | a3 of side p's transconductor current law |
| tc_g1_n_s | 0.0039296 | S | a1 of side n's transconductor current against its own gate voltage |
| tc_g2_n_a_per_v2 | 0.0005271 | A/V2 | a2 of side n's transconductor current law |
| tc_g3_n_a_per_v3 | -0.0033111 | A/V3 | a3 of side n's transconductor current law |
| tc_fit_low_v | -0.075 | V | lower end of the gate swing over which the transconductor laws are fitted |
| tc_fit_high_v | 0.075 | V | upper end of that swing |
| clip_width_a | 1.8818e-05 | A | width w of the quad side's clip w ln(1 + exp(x / w)) near cut-off |
| source_c_p_f | 1.1333e-13 | F | capacitance on the quad source node sp, devices from .op and extracted wiring |
| source_c_n_f | 1.1283e-13 | F | capacitance on the quad source node sn |
| source_g_p_s | 0.0072768 | S | gm + gmbs + gds of the conducting quad device on sp |
| source_g_n_s | 0.0072768 | S | gm + gmbs + gds of the conducting quad device on sn |
| quad_vk_12_v | 0.12702 | V | Vk of the q1, q2 pair's tanh law against v(lop) - v(lon) |
| quad_vk_34_v | 0.12702 | V | Vk of the q3, q4 pair's tanh law |
| quad_offset_12_v | -7.9515e-07 | V | offset of the q1, q2 pair's tanh law |
| quad_offset_34_v | -7.9515e-07 | V | offset of the q3, q4 pair's tanh law |
| quad_fit_error | 0.02071 |  | worst miss in k of the two tanh laws where |k| < 0.8 |
| quad_beta_12 | 0.34547 |  | exponent of Vk on the side current, from the q1, q2 pair's small-signal split |
| quad_beta_34 | 0.34547 |  | exponent of Vk on the side current, from the q3, q4 pair's small-signal split |
| quad_gamma | 0.61627 |  | curvature of ln Vk against ln of the side current, from the core's DC map over the LO swing |
| core_iip3_v | 1.0992 | V | gate-referred IIP3 amplitude of the core's DC map, quasi-static over the measured LO |
| lo_diff_1_v | 0.29838 | V | LO fundamental of v(lop) - v(lon), amplitude |
| lo_diff_3_v | 0.0062218 | V | third harmonic of v(lop) - v(lon), amplitude |
| lo_diff_3_deg | -135.93 | deg | phase of the third harmonic, arg P3 - 3 arg P1 |
| lo_cm_v | 1.4938 | V | mean of (v(lop) + v(lon)) / 2 |
| lo_cm_2_v | 0.0093741 | V | second harmonic of the gates' common mode, amplitude |
| lo_cm_2_deg | 17.869 | deg | phase of the common mode's second harmonic, arg P2 - 2 arg P1 |
| load_p_ohm | 898.62 | ohm | load resistance on ifp at the operating point |
| load_n_ohm | 898.62 | ohm | load resistance on ifn at the operating point |
| out_c_p_f | 3.3006e-14 | F | capacitance on ifp without the 1 pF bench load |
| out_c_n_f | 3.1689e-14 | F | capacitance on ifn without the 1 pF bench load |
| vdd_v | 1.8 | V | supply |
