Design review: findings and the runs that show them
===================================================

One table for every finding of the project's design reviews (the review before design, R1-R10; the
review of the first cut as built, R11-R15; the second review's case; the review of the release,
R16-R24): the test or run that shows it, and its state now. Runs named below:

- **E**: ``signoff run signoff/jortia.toml`` at commit 6f3466d (the drawn core extracted,
  capacitance only; five corners, 16 mismatch samples where a row asks; the three planted circuit
  faults); last line ``SIGNOFF OPEN``, open items in signoff/pending.
- **E2**: ``signoff run signoff/jortia.toml`` at commit 913aa4c (the circuit of notes F21-F23: the second
  stage with OUT1's sink and the PMOS follower, the wells counted, the rating fixes; the same
  configuration as E with the stress bench and the fault trim_gate_raw added). Rows whose state
  names E2 were rerun there; figures marked E are E's and were not rerun for this table.
- **S**: ``make schematic`` at commit fc0e9c9 (the same benches with the core as schematic; its
  circuits and benches equal E's).
- **B**: ``signoff run signoff/tia_input.toml``, ``tia_gain2.toml``, ``tia_cfb.toml`` at fc0e9c9
  (each drawn block: DRC, LVS, its own row extracted); ``SIGNOFF PASS`` each.
- **P**: ``make test``'s pytest (tests/).
- **A**: the attempts at the two open rows, each on a copy of the tree with its edit (records in
  notes/attempts/, listed as out_of_reach in signoff/jortia.toml).
- **E4**: ``signoff run signoff/jortia.toml`` at commit cd09705 (the circuit of this table's R25-R28
  rows: the keeper with its sense on VBPC and CGK, C_INT 45 pF, M7C, C_X 47.1 um; the stress bench's
  iref0 case; the rows next_shot and device_voltage_powerup, the fault keeper_onset_vdd). Its figures
  equal those of the same circuits' run at b68267d (the pulse and power benches sped up since,
  notes F28).
- **E5**: ``signoff run signoff/jortia.toml`` at commit adb4071 (E4's circuit with RCX ~130 Ohm, notes
  F29, and the stress bench's fast ramp at 20 ns steps); last line ``SIGNOFF OPEN`` (only
  device_voltage and device_voltage_powerup open).
- **E6**: the same configuration's run at commit 1e25729 (``.ci/run`` on a fresh clone; since
  adb4071 only documents and signoff/pending changed); last line ``SIGNOFF OPEN`` likewise. The
  README's results table and the datasheet are made from it, and every figure they print equals the
  one made from E5.
- **E3**: the CI run of ``.ci/run`` (``make test``: ``signoff run signoff/jortia.toml`` and the drawn
  blocks) at the commit README.md's results table names, with the servo's large-signal route
  (notes F24), the model's passive fit and cards, and the rows ambient_step_5ua, overload_window and
  model_pulse.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - finding
     - test or run that shows it
     - state now
   * - R1
     - The output follower's gain was left out of Z_T
     - ac bench: ``rt10`` at codes 0/8/15, ``af_10mhz``; row transimpedance at fast_cold
     - M6 in an isolated p-well, bulk on OUT: A_f 0.984 at tt (E); rt10 4.09/5.04/5.82 kOhm at codes
       0/8/15 (E, tt); transimpedance 5.09 kOhm at worst (E), met at every corner. Closed.
   * - R2
     - The trim's error window had a slip
     - tests/test_trim.py over tests/cases/trim_cases.toml (gains at and beyond the window's edges,
       failed measurements) (P)
     - Window [target/s15, target/s0] from k and alpha, an error outside it and beyond 2.5 % after
       refinement; the cases pass (P). Closed.
   * - R3
     - Headroom at slow_cold, 3.0 V had no spare
     - rows linearity, linearity_mc, linearity_hot; pulse prints ``m2_vsd_min_v``,
       ``m1c_vds_min_v``, ``vs2_dip_v``
     - linearity 0.11 %, linearity_mc at most 0.16 % (E2, slow_cold); linearity_hot 0.14 % at
       slow_hot (E2). Closed with R16 (the stack changed; notes F21).
   * - R4
     - X and VS2 had no DC feedback
     - rows transimpedance_mc, linearity_mc, phase_margin_servo, startup; ac ``rt10_dc5u_kohm``
     - PI servo on VB1 (notes F1, F14): transimpedance_mc 4.92-5.11 kOhm (E); rt10 with 5 uA of DC
       input 5.038 kOhm against 5.038 (E, tt); phase_margin_servo at least 68.4 deg (E). Closed.
   * - R5
     - Noise budget understated
     - row noise at slow_hot; the noise bench prints each term's share (benches/noise_terms.py)
     - 2.78 pA/rtHz at slow_hot (E; S 3.11); M5 56 % of the output noise power, Rbias1 13 %, M1 and
       its load 12 %, R2 11 %, the follower 6 % (E). Closed; the 2.5 stretch is missed.
   * - R6
     - The trim's unit ratio ignored parasitic units
     - ``make constants``: trim/characterise.py on the extracted core; tests/test_trim_constants.py
       (P); the trim bench uses k and alpha
     - k = 2.03, alpha = 0.010 from the extracted core (k 1.40 on the schematic: the wiring on VS2
       counts as C1); transimpedance rows met on the extracted core (E). Closed.
   * - R7
     - Loop-gain requirement contradicted the stability plan
     - loop bench: ``pm_deg`` at codes 0/8/15 at every corner, ``a0``; trim rows over temperature
     - phase margin at least 72.2 deg (E; S 70.5); A0 97-169 (E): under the plan's 100 at fast_hot
       (97), where transimpedance is met (E). C_X 3.55 pF and R_z 75 Ohm were set on the
       extracted core (notes F15).
   * - R8
     - The planted fault "Rbias1 at a quarter" is not caught
     - [[fault]] rbias1_copied_line_noise (fails = "spec:noise") and rbias1_copied_line_model
       (fails = "spec:model_noise_hot"): Rbias1 drawn with R2's line, in tia_input's netlist and
       the layout script (tests/faults/rbias1_copied_line.patch)
     - Both caught (E): noise 5.75 pA/rtHz at slow_hot (limit 4); the model, whose Rbias1 comes
       from simulating tia_input, 5.73 pA/rtHz (limit 4). M5C left out fails cf_band (E, 5.09 MHz);
       a C1 unit on the C2 plate fails LVS of tia_cfb (B). Closed.
   * - R9
     - Supply paths beside C1
     - row psrr at every corner
     - 34.3 dB at worst (E, slow_cold; limit 30). Closed.
   * - R10
     - Small inconsistencies
     - trim rows; the model bench (C_in from simulating tia_input at the corner); row model_noise
     - The gain allocation holds on the extracted core: transimpedance 4.92-5.11 kOhm over corners,
       supply, temperature and mismatch (E). The Verilog-A model takes C_in, gm1, A0, gm5, A_f, R2
       and Rbias1 from the blocks at each corner and agrees with the transistors within 1.2 % on
       noise at 50 MHz at every corner (E, row model_noise). Closed.
   * - R11
     - A change of ambient light threw VS2 out of its window for > 100 us
     - ambient bench, row ambient_step (tt, slow_cold); ``make recovery`` for the curve
     - 0.014 % at worst, 20 us after either edge of a 1 uA step (E; +118 % before). Closed.
   * - R12
     - One strong return biased the part wrong for ~200 us
     - overload bench, row overload_recovery (tt, slow_cold)
     - 0.22 % at worst 10 us after 800 uA for 5 ns (E; +172 % before); the down detector is gone.
       Closed.
   * - R13
     - Nothing clamped IN
     - clamp bench, rows input_clamp and input_clamp_low at every corner; noise and bandwidth
     - IN at most 2.32 V for 1 mA over 1 us, 0.68 V under VDD at slow_cold, never below 0.65 V (E);
       under 1 nA and ~36 fF at rest (E, clamp bench); noise and bandwidth met (E). Closed.
   * - R14
     - Start-up and the servo's stability were shown at tt only
     - rows startup and phase_margin_servo at every corner (power bench: 1 us and 1 ms ramps, IREF
       20 us late)
     - startup at most 40.1 us (E, slow_cold; limit 500); phase_margin_servo at least 68.4 deg (E).
       Closed.
   * - R15
     - A supply dip was feared to take M5/M5C's headroom
     - none: the review simulated it and it held
     - Not re-run here; no row.
   * - Second review, case 1
     - A second echo soon after a strong first one
     - rows echo_pair_80ua (slow_cold and slow_hot) and echo_pair_40ua (echo bench); the bench
       also prints a third echo 100 ns after the second and a pair 30 ns apart (not judged)
     - Two 80 uA echoes 100 ns apart: 1.14 % at worst (E2, slow_hot; limit 2); two 40 uA echoes
       0.61 % (E2). Closed with R16. Edges printed: a third full-scale echo reads 18.0 % at
       slow_hot (three falls of VS2 take X under M1C's edge at 125 C; the ports state it).
   * - D1 (found while writing the datasheet)
     - The kit's process specification gives the sg13_hv devices 3.3 V gate-source at most; the
       supply reaches 3.6 V
     - the stress bench and rows device_voltage, device_voltage_short (R17)
     - Closed by R17: the trim switches' gates now come from a limited level (tia_trim), 2.72 V at
       most (E2, fast_cold).
   * - R16
     - The second stage's stack had no room for a hot pulse or a second echo
     - analysis table in notes F21 (the stack at rest and at a second echo's peak, slow_hot and
       slow_cold, before and as built); rows linearity_hot (slow_hot), echo_pair_80ua (slow_hot,
       slow_cold), and every locked row's margin
     - OUT1's DC sink, a PMOS follower with no floor under OUT1, M1C's bias diode at M1C's L (F21):
       linearity_hot 0.14 %, echo_pair_80ua 1.14 % (E2); their out_of_reach records and
       pending rows are gone. Margins at the worst corner (E2): pulse_response 6.094 kOhm (limit
       6.25, 2.5 % inside), bandwidth 153.1 MHz (limit 150), cf_band 1.75 MHz (limit 2),
       phase_margin 71.7 deg, phase_margin_servo 69.8 deg (limit 50), psrr 32.9 dB (limit
       30). noise_stretch (2.5 pA/rtHz) stays missed at 2.97 pA/rtHz: one recorded attempt (notes/
       attempts/noise_stretch-1.md: -20 % noise, but cf_band and psrr fail). Not done: the
       untrimmed gain was not re-centred (one fixed C1 unit fewer): with pulse_response 2.5 %
       inside and the trim landing on codes 3 (slow_hot), 7 (tt) and 11 (fast_cold) of 0-15, the
       margin it was to buy is there; it would change the trim model's 32-unit base in the
       procedure, the model and their tests. Closed, with that decision open to the next review.
   * - R17
     - Devices carried more than the kit's rating at VDD = 3.6 V
     - bench stress (benches/stress.py) at every corner, trim codes 0 and 15: rest, an 80 uA
       pulse, 1 mA x 1 us into IN, one 800 uA x 5 ns return; rows device_voltage (<= 3.3 V) and
       device_voltage_short (<= 3.0 V under the specification's L); power-up printed; planted
       fault trim_gate_raw (tests/faults/trim_gate_raw.patch) must fail device_voltage
     - Before (bbdfda2): 3.63 V at fast_cold. Fixed at each cause (notes F23): trim switch gates
       from tia_trim; the start-up detector's gate clamped and its node kept off both rails;
       tia_keep holds M2 (L 0.4 um) in an overload's recovery; the input clamp's PMOS at its rated
       L. device_voltage 3.28 V (fast_cold, MA's gate-bulk in the clamp case), device_voltage_short
       2.78 V (E2); trim_gate_raw caught (E2). Power-up, printed: up to 109 us above 3.3 V in
       the 1 ms ramp at fast_cold (the servo's MBF and PAO), in the datasheet's absolute maximum
       ratings. Closed.
   * - R22
     - M2's n-well on VS2 (and M5C's on N5, M6's on OUT) was in no netlist
     - circuits/tia_wells.sp (layout/wells.py, make wells) included by the top cell; tests/
       test_circuits.py checks it against its generator; signoff/pending row nwell_junctions
       ('tool:': Magic extracts no well diode); k and pulse_response rerun with and without it
       (notes F22)
     - k 2.62 -> 3.18 units, pulse_response at slow_hot 6.011 -> 6.093 kOhm with the junctions
       (runs in F22); the trim constants count them. Open as a tool row: the junctions stand in as
       an include, not as an extracted device.
   * - R18
     - A 5 uA ambient step blinds the part for 10-20 us
     - row ambient_step_5ua (ambient bench: a train of 40 uA probes 5-50 us after each edge of a 5 uA
       step, 1 us edges, against the same train at rest; tt, slow_cold, slow_hot, fast_hot); the
       stability rows phase_margin_servo, cf_band and ac's ``lf_peak_db`` with the path fitted, and
       the loop bench's ``pm_servo_ceil_deg`` with the ceiling engaged;
       ``make recovery`` (doc/recovery.csv); notes F24 (the discriminant with its numbers, four
       attempts)
     - Before (80149bf, tt): amb5_err_pct 79.1 %. A large-signal route in tia_servo keyed on time: a
       10 uA slew of C_INT while X has sat on its low rail for ~1 us, stopping as X leaves it, RF
       under C_INT, and a ceiling a few tens of mV over VREF; both off at rest. Figures of run E3
       in the state of R19 below. Closed.
   * - R19
     - Recovery from one strong return overshoots
     - row overload_window (overload bench: a train of probes 2-20 us after one 800 uA x 5 ns
       return; the same four corners); row overload_recovery stays
     - Before (80149bf, tt): ovl_window_err_pct 16.5 %. A return rails X for 0.3-0.5 us, under the
       slew's dwell; the ceiling returns the integral's wind-up within ~1 us. With the ceiling engaged
       the servo loop keeps ~30 deg (loop bench ``pm_servo_ceil_deg``; open: under the 50 deg held at
       rest, F24). E3: ambient_step_5ua at most 1.29 % (slow_cold),
       overload_window at most 1.71 % (slow_hot), overload_recovery 0.04 %, ambient_step 0.04 %;
       phase_margin_servo 69.4 deg, cf_band 1.79 MHz (fast_cold; 1.75 before), startup 31 us;
       lf_peak_db 4.07/3.45/4.20/4.54/3.78 dB at tt/slow_hot/slow_cold/fast_cold/fast_hot against
       80149bf's 4.18/3.49/4.43/4.66/3.76 (plain ``signoff sim ... ac``): lower at four corners, 0.02 dB
       higher at fast_hot. Cost: bandwidth 151.9 MHz at slow_hot (153.1 before; the detector's gate and
       resistor on X), device_voltage 3.27 V (fast_hot). Closed, with the engaged margin open.
   * - R20
     - The Verilog-A model diverges in any transient
     - row model_pulse (model bench: a 40 uA, 5 ns pulse through the model, its corner's card,
       against the transistors; every corner); cards in model/cards/ (``make cards``) and
       tests/after_signoff/test_cards.py (the run's cards equal the committed ones); tests/
       test_model.py (the .va's defaults are the tt card; the example deck runs)
     - Every fitted element passive: the negative-r_vsd branch is gone, the fit's bounds start at
       zero, the bench checks before it writes a card; MKP's current from VS2 into OUT1 is a
       controlled term (fast_cold's model gave 11.3 kOhm against 4.70 before). The datasheet holds the
       example deck and what the model leaves out. E3: model_pulse at most 1.08 % (fast_hot),
       model_noise 0.78 %. Closed.
   * - R21
     - A tester's file with one line lost gives a wrong code
     - tests/test_production.py runs every file in tests/cases/production/ against the exit its
       first comments state (P): 15- and 17-value lists, values in Ohm and MOhm, a target in Ohm, no
       code 8 (exit 2), out-of-window parts that are plausible (exit 1)
     - A list holds exactly 16 values, code 8 must be there, values and target outside 0.17-150
       kOhm are file errors (exit 2), never a code or a rejected part; the command runs from any
       folder. Closed.
   * - R23
     - Only the core is drawn, and IN is long
     - none yet: the four other leaves (and now tia_trim and tia_keep) and the top are schematic
     - Open.
   * - R24
     - The datasheet lacks what an integrator needs
     - none yet
     - Open; the datasheet now states the device ratings with their conditions and the power-up
       figure (R17).
   * - R25
     - The gain depends on the last pulse (the keeper MKP conducts at rest)
     - row next_shot (bench next_shot: 40 uA probes 1, 2 and 5 us after an 80 uA x 5 ns pulse, each
       against the same probe at rest; the 2 and 5 us probes judged at every corner; MKP's rest
       current printed); planted fault keeper_onset_vdd (tests/faults/keeper_onset_vdd.patch) must
       fail it; the stress bench's clamp and return cases for the keeper's job; notes F25, F27
     - Before (85cfc67): next_shot 3.13 % at fast_cold, MKP 11.1 uA at rest. The keeper's sense is
       keyed on VBPC (MKP 200 -> 40 um, its gate returned to VDD through RKG, MQC over MQO, CGK for a
       dominant pole: the loop rang at ~19 MHz without it, F27), and C_INT 30 -> 45 pF with the fast
       path and the ceiling scaled. E4: next_shot 0.511 % at fast_cold (0.168 % at best), the fault
       caught; in the stress bench M2 keeps 2.70 V at fast_hot in the clamp case (device_voltage_short
       2.775 V worst, slow_cold). E5: next_shot 0.514 % at fast_cold, device_voltage_short 2.776 V at
       slow_cold, the fault caught. Met.
   * - R26
     - With IREF absent the supply lands on single devices
     - stress bench case iref0 (the operating point with IREF = 0 and 200 us after IREF falls),
       counted in device_voltage and device_voltage_short; row device_voltage_powerup; notes F26;
       attempt records notes/attempts/device_voltage-1..4.md, device_voltage_powerup-1..4.md
     - RSB (~1 uA standby) keeps the bias block's own devices inside; the servo still parks at 0. E4:
       device_voltage 3.60 V at fast_cold (iref0; with IREF present 3.17 V, MA, fast_cold, from the
       bench's ``v_max_iref_v``), device_voltage_powerup 111.3 us at fast_cold; E5 the same (3.60 V, 3.17 V with IREF present,
       111.27 us). Four attempts
       (out_of_reach). Open (signoff/pending); the datasheet states IREF's sequencing and that the
       IREF-absent state is within the rating only at VDD up to 3.3 V.
   * - R27
     - The bandwidth row will not survive the macro's wiring on OUT1
     - ``signoff sim signoff/jortia.toml ac --corner slow_hot`` with 50 fF added on OUT1 in the top
       cell (a copy of the tree; notes F25); row bandwidth
     - MKP 200 -> 40 um (R25), M7C (R28) and C_X 48.5 -> 47.1 um: 156.8 MHz at slow_hot with the 50 fF
       added (151.7 before C_X); with CGK (b68267d's circuits, the same run on a copy) 156.66 MHz.
       E4 (no load added): bandwidth 161.53 MHz at slow_hot, phase_margin 70.46 deg at fast_hot, but
       pulse_response 6.153 kOhm at slow_hot, 1.55 % inside its limit. RCX 110 -> ~130 Ohm (notes
       F29, six attempts on copies): 156.6 MHz with the 50 fF added; E5 (no load added): bandwidth
       161.9 MHz at slow_hot, phase_margin 72.73 deg at fast_hot, pulse_response 6.079 kOhm at
       slow_hot (2.7 % inside). Met.
   * - R28
     - The follower's current source is not cascoded
     - circuits/tia_follower.sp (M7C on VBFC, a VDD-referenced line of tia_bias); tests/
       test_circuits.py checks that M7's current reaches OUT through M7C on its own line; row psrr
     - psrr at slow_cold 32.69 -> 34.30 dB (``signoff sim ... psrr``, notes F25); E4 and E5: 34.51 dB at
       slow_cold, its worst corner (limit 30). Met.
   * - R29
     - The gain-mode plan could not be built
     - the plan was revised (architecture, gain modes); no gain mode is built
     - Open until the gain-mode release.
   * - R30
     - Power-up rating, start-up and third-echo statements overclaimed
     - none; words only (datasheet, README; notes F30)
     - Narrowed: above 3.3 V until the servo settles, IREF present or not; start-up with IREF 20 us
       late; third echo fails on slow silicon hot and cold. Closed.
