# jortia: review table

Each finding of the design review before design (R1-R10, from the project's design-review record),
the test or run that shows it, and its state now. Figures: `signoff run signoff/jortia.toml` at
the commit that README.md's results table names (schematic; no layout yet), unless a row says
`signoff sim` (one bench at one corner, same commit).

| id | finding | test or run that shows it | state now |
|---|---|---|---|
| R1 | The follower's gain was left out of Z_T | ac bench: rt10 at codes 0/8/15 and `af_10mhz` (A_f at 10 MHz); trim rows at fast_cold | M6 in an isolated p-well (isolbox), bulk on OUT; A_f 0.984 at tt (`signoff sim ... ac --corner tt`); rt10 4.00/4.95/5.77 kOhm at codes 0/8/15 (tt); transimpedance met at fast_cold. Closed on the schematic. |
| R2 | The trim's error window had a slip | pytest: tests/test_trim.py over tests/cases/trim_cases.toml (mid-code gains 3.9, 4.2, 4.26, 6.25, 6.3 kOhm at and beyond the window for two unit ratios, codes 0 and 15, failed measurements) | window [target/s15, target/s0] from k and alpha; an error outside it, and beyond 2.5 % after refinement; all cases pass. Closed. |
| R3 | Headroom at slow_cold, 3.0 V had no spare | linearity and linearity_mc rows; pulse bench prints m2_vsd_min_v, m1c_vds_min_v, vs2_dip_v | linearity 0.46 %, linearity_mc at most 1.40 % (slow_cold). Built with I_SS 1.15 mA (not 1.3) and M5's margin trimmed (notes F8). Open beyond the rows: the 80 uA pulse compresses at slow_hot (notes F13), and a second full-scale echo 100 ns later fails (echo_pair_80ua, pending). |
| R4 | X and VS2 had no DC feedback | linearity_mc, transimpedance_mc; ac rt10_dc5u_kohm (5 uA DC input); loop pm_servo_deg; power settle_us | servo on VB1 through a follower, against a replica of M5C's saturation edge; transimpedance_mc 4.92-5.14 kOhm; rt10_dc5u 4.944 kOhm vs 4.945 (tt); pm_servo_deg 81-85 deg, unity 1.9-4.0 kHz. The servo had to be ~100x slower than planned (notes F1); power-up settles in 150 us at tt (power bench, settle_us), not 6-10 us. |
| R5 | Noise budget understated | noise row at slow_hot; noise bench prints each budget term's share (n_<term>_pct, benches/noise_terms.py) | 3.05 pA/rtHz at slow_hot (limit 4.0); M5 60 % of the output noise power there, M1 and its load 13 %, Rbias1 11 %, R2 9 %, the follower 5 %; every gate line RC-filtered (0.16 MHz). Closed on the schematic; the 2.5 stretch is missed. |
| R6 | The trim's unit ratio ignored parasitic units | trim/characterise.py writes k and alpha from the netlist; tests/test_trim_constants.py regenerates them; trim bench uses them; pytest of the ratio with k and alpha (span, window) | k = 1.4, alpha = 0.011 from the schematic netlist (tt, 27 C); trim rows met. Open for the extracted array (the layout is not drawn yet). |
| R7 | Loop-gain requirement contradicted the stability plan | loop bench: pm_deg at codes 0/8/15 at every corner, a0, t10_db; trim rows over temperature | A0 118-167 (136 at tt); phase margin 67-70 deg at every corner (>= 60 on the schematic); f_c 130-188 MHz; R_z 50 Ohm in series with C1 and a 110 Ohm lead in series with C_X. Closed on the schematic; extraction still to come. |
| R8 | The planted fault "Rbias1 at a quarter" is not caught | a [[fault]] with fails = "spec:noise" | not built yet (pending: fault_rbias1_copied_line); it comes with the model's bench. |
| R9 | Supply paths beside C1 | psrr row at every corner | PMOS gate filters to VDD, their resistors over an n-well on VDD, RL and C_X to VSS, cascoded mirrors, L6 = 1 um: psrr 32.9-36.1 dB (notes F5). Closed on the schematic. |
| R10 | Small inconsistencies | trim rows; the model bench will use the same C_in | gain allocation holds on the schematic: transimpedance 4.92-5.10 kOhm over corners, supply and temperature; the model is not built yet. |
