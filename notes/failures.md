# Design failures met

Each entry: symptom, cause, fix. Figures are from `signoff sim signoff/jortia.toml BENCH --corner C`
or plain ngspice runs of the blocks at the time; the current figures are in README.md.

## F1 Servo loop peaked |Z_T| by 40 kOhm at 400 kHz
- Symptom: |Z_T| of 40 kOhm at 400 kHz (8x the band), phase swinging through 0, at tt.
- Cause: the plan's gm-C servo (gm_s ~5 uS on C_VB1 = 10 pF) acts through A0 (~170): its unity gain
  was ~0.5 MHz, not ~10 kHz. Its path (an integrator) and the C2 path (a differentiator) feed IN with
  opposite phase and cancel at w0 = sqrt(gm_s/(C*C2*Rbias1)); there the loop gain is zero and |Z_T|
  is the open-loop gain.
- Fix: gm_s/C_INT ~ 200 /s (a degenerated pair, 1:290 output mirrors, C_INT = 30 pF): servo unity
  gain 1.9-4.0 kHz, phase margin 81-85 deg (loop bench, every corner).

## F2 The DC input current had no path
- Symptom: |Z_T| of 75 kOhm at 100 Hz with the servo closed.
- Cause: DC input current leaves IN through Rbias1 into VB1, which only the servo's output (nA)
  could take.
- Fix: a follower (MBF, 20 uA sink) drives VB1 from the integrator node VC; rt10_dc5u_kohm in the ac
  bench shows the gain with 5 uA of DC input.

## F3 Start-up chain broke the operating point
- Symptom: 'source stepping failed' at tt, -40 C, 3.3 V; ngspice went on from a wrong point.
- Cause: two NMOS diodes from X to VC as a start-up path; Newton could not settle the nA nodes.
- Fix: a detector (MDET on X) that enables a 3 uA source into C_INT only while X is near VDD, and a
  down detector (MXD) for an overshoot; plus rshunt = 1e12 in [spice] options for the nA nodes.

## F4 A plain cascode of thick-oxide PMOS left r_out at VS2 ~20 kOhm
- Symptom: |Z_T| +14 % at 1 MHz and cf_low_mhz 2.17 (limit 2) at tt.
- Cause: the extra current G*V(VS2), with V(VS2) = i/(jwC2), adds in quadrature to i*(1 + C1/C2);
  M5 (L = 1 um) sat at 0.08 V past Vdsat with r_o ~4 kOhm. These devices reach a useful r_o only
  0.1-0.2 V past their Vdsat.
- Fix (after a regulated cascode whose booster set M5's Vds to its own Vsg, too much headroom at
  -40 C and too little at 125 C): M5 at L = 2 um, M5C at L = 1 um, margins ~0.1-0.15 V; cf_low
  0.55-1.0 MHz.

## F5 Supply rejection 28.5 dB at tt (limit 30)
- Symptom: psrr_1mhz_db 28.5.
- Cause: (a) the NMOS mirrors feeding the PMOS diodes let VDD set their current (channel-length
  modulation), which the 1:23 mirror put into I_SS and R2; (b) RL and C_X to VDD injected supply into
  X; (c) the PMOS gate filters' rppd had their parasitic to VSS, so VBP lagged VDD by 0.3 %, which
  gm5 turned into ~17 uA/V; (d) M5C's gate-drain overlap pulled VBPC towards the quiet VS2.
- Fix: cascoded mirrors (MN1C-MN3C); RL and C_X to VSS; PMOS filter resistors over an n-well on VDD;
  CF5 = 20 pF. psrr_1mhz_db 32.9-36.1 over the corners.

## F6 Bandwidth 146 MHz at slow_hot (limit 150), phase margin 57 deg
- Cause: f_c ~100 MHz at slow_hot (gm1 falls at 125 C) with C_X = 4.6 pF.
- Fix: a 110 Ohm resistor in series with C_X (lead zero near 450 MHz), C_X 3.2 pF; M2 800 um (its
  drain capacitance on OUT1 cost more bandwidth than its gm2 returned); R_z 50 Ohm. Now bw_mhz
  >= 166 and pm_deg >= 67 at every corner.

## F7 Servo offset of 0.3 V over mismatch
- Symptom: 3 of 16 mismatch samples out of the trim window (R_mid 8.3 kOhm): VS2 0.34 V above VREF,
  M5C in triode.
- Cause: the degenerated pair had a tail for each side with the resistor between them; the tails'
  ~10 % mismatch flowed through 1.9 MOhm.
- Fix: one tail under two 0.5 MOhm resistors, long output mirrors; transimpedance_mc 4.94-5.11 kOhm.

## F8 Linearity over mismatch, 2.5 % at slow_cold (limit 2)
- Cause: headroom for M2 at the 80 uA peak (VS2 falls ~0.3 V while OUT1 rises ~0.5 V): OUT1's DC
  I_SS*R2 with 1.3 mA, and 0.15 V of margin on M5.
- Fix: I_SS 1.15 mA (the follower and its sink rebiased for the lower OUT1), M5's margin ~0.1 V.
  linearity_mc at most 1.40 %.

## F9 Pulse bench walked VS2 down
- Symptom: 30 % linearity error at slow_cold.
- Cause: pulses 2 us apart; VS2 recovers with A0*C2*Rbias1 ~ 3-6 us, so each pulse started lower.
- Fix: each pulse is its own transient from rest (and a 0.1 ns step: at 1 ns the peaks moved 0.7 %).

## F10 Loop bench: the loop gain read -5 dB
- Cause: Tian's formula with the other sign convention of the probe current.
- Fix: Middlebrook's double injection, checked against a loop with a known gain (exact to 4 digits).

## F11 pulse_response at slow_cold above 6.25 kOhm
- Symptom: the untrimmed 80 uA peak over 80 uA was 6.3-6.5 kOhm at slow_cold.
- Cause: the closed loop peaks near 130 MHz (hf_peak_db ~1.2), so a 5 ns pulse peaks ~13 % above
  |Z_T(10 MHz)|; the ss/ff spread of Z_T (1.26, mostly R2's +-10 %) leaves little room to lower the
  mid-code gain before fast_cold leaves the trim window.
- Attempts: (1) R2 lowered 1.08 -> 1.01 kOhm: 6.47 -> 6.32 kOhm; (2) R_z 30 -> 75 Ohm: 6.32 kOhm but
  bandwidth 146 MHz at slow_hot; (3) M2 800 um with R_z 50 Ohm, each pulse from rest with a 0.1 ns
  step, R2 1.0 kOhm: 6.21 kOhm, met with 0.6 % to spare (README).
- Next: a faster non-dominant pole (the OUT1 node, VS2) so that the peaking (hf_peak_db 1.1-1.3)
  can be damped without losing the 150 MHz at slow_hot; the extraction will move this figure.

## F12 Echo 100 ns after a full-scale pulse (second review, case 1; open)
- Symptom: echo80_err_pct 12.8 at slow_cold: the second 80 uA peak is compressed.
- Cause: VS2 is still 0.35 V low after 100 ns (it recovers with A0*C2*Rbias1 ~ 5 us at slow_cold),
  and M2 leaves saturation (VS2 - OUT1 = 0.08 V). Recovery in 100 ns would need the CF band to start
  near 1.6 MHz, against the cf_band row; 0.35 V more headroom at 3.0 V is not in this architecture.
- State: the ports limit the charge: two 40 uA echoes 100 ns apart hold 0.8 % (echo_pair_40ua).
- With the PI servo (F14) and the extracted core: 8.3 % (`signoff run signoff/jortia.toml` at
  1f28d25; schematic 10.0 %): the servo's crossover (~0.2 MHz) shortens VS2's recovery from ~5 us
  to ~1 us, but 100 ns is still far inside it; echo_pair_40ua 0.63 %.
- Attempts on echo80_err_pct at slow_cold (the first is F14's PI servo, 11 -> 8.3 %; the next two
  are F13's attempts 2 and 3, which raise VS2 at rest): MPC 6.5 um 2.7 % (cf_band fails, 2.60 MHz);
  wider M5 and M5C 3.6 % (M2 keeps 0.15 V at the second peak). Under 2 % needs ~0.25 V more for M2 at
  slow_cold, or VS2 back within 100 ns, which the CF band's low edge forbids (A0*C2*Rbias1).

## F13 Slow_hot compresses the 80 uA pulse
- Symptom: lin_err_pct ~8 % at slow_hot (no row there; pulse_response holds).
- Cause: at 125 C the saturation voltages of M5 and M5C grow by ~0.17 V and VS2 sits lower; M1C
  and M2 run short of headroom at the peak.
- Stack at rest, slow_hot (plain ngspice op, schematic): VDD - VS2 = 0.875 V = M5 0.465 (Vdsat
  0.319) + M5C 0.410 (Vdsat 0.261); OUT1 1.29 V, M2 0.84 V. At the 80 uA peak VS2 falls 0.36 V and
  OUT1 rises ~0.45 V: M2 keeps 0.14 V. Under 2 % needs ~0.08 V more for M2 at slow_hot. Every lever
  takes it from a locked row's margin (psrr, cf_band, pulse_response).
- Attempts (each on a copy of the tree at 09302b3 with the edit, core drawn by layout/draw.py and
  extracted, `signoff sim signoff/jortia.toml BENCH --corner C --samples 0`; not kept):
  1. VS2's set point up: the servo's replica MF 40 -> 10 um (weak inversion: VREF + n*U_T*ln 4,
     ~0.09 V at slow_hot, less when cold). lin_err 2.56 % at slow_hot; cf_low 1.94 MHz at fast_cold
     (limit 2; was 1.73), echo40 1.5 %. M5C nearer its edge lowers r_out at VS2.
  2. M5's share of the stack: MPC 4.3 -> 6.5 um (VBPC up, M5 ~0.07 V nearer its edge). lin_err
     1.15 %, echo80 2.7 %, but cf_low 2.60 MHz at fast_cold (M5 0.02 V above Vdsat): cf_band fails.
  3. Lower saturation voltages, margins kept: M5 2400 um (with MP0, MPN, MPN1, MFI, MLIM doubled so
     that the currents stay), M5C 1500 um, MPC 6.5 um. lin_err 1.63 % at slow_hot, and every row
     run met: cf_low 1.85 MHz (fast_cold), psrr 31.4 dB (slow_cold; was 34.3: M5's drain junction to
     its VDD well doubles the ripple current into N5), pulse_response 6.19 kOhm at slow_cold (limit
     6.25; was 6.10), bandwidth 158.5 MHz (slow_hot), phase margin 71.9 deg (fast_hot), noise 2.96
     pA/rtHz (M5 61 %), echo80 3.6 %, overload 0.52 %. The redrawn tia_gain2 failed LVS (M5C's 75
     fingers, odd; layout/draw.py pairs them). A variant with M5C as drawn and MF 14 um gave 1.77 %,
     psrr 31.0 dB, cf_low 1.92 MHz, pulse_response 6.14 kOhm.
- State: open (pending, linearity_hot 4.9 %). Attempt 3 meets the row only by leaving 0.9 % on
  pulse_response and 1.4 dB on psrr, locked rows, at corners without mismatch; the release keeps the
  locked rows' margins. A larger headroom at 3.0 V and 125 C needs a stack with less than M5 + M5C +
  M2 in series (not in this architecture).

## F14 The servo held VS2 only at rest (review R11, R12, R14)
- Symptom: after a 1 uA ambient step the 40 uA probe's gain was +33 % 20 us after the edge (tt),
  +172 % 20 us after the step off; 10 us after an 800 uA, 5 ns return, +169 %; start-up 150 us (tt).
- Cause: the only DC path was the integrator (+-3 nA into 30 pF, 0.1 mV/us on VB1), while 1 uA of
  ambient current needs VB1 20 mV lower (Rbias1); VS2 sat on a rail until it got there. The down
  detector then acted on one strong return (X at its floor for ~3 us) and wound C_INT down.
- Attempt 1 (kept): a PI servo. RP = 100 kOhm in series with C_INT gives a proportional term
  (VS2 -> VB1 ~0.025 V/V, ~1.3 uS at IN) whose crossing with the C2 path sits near 0.2 MHz, and
  1:3.6 output mirrors (not 1:290) make the integral ~40x faster; the down detector is gone, the
  start-up detector now feeds C_INT below RP. With the sense low-pass at 50 kOhm / 2 pF the load on
  VS2 lifted |Z_T| below the CF band: cf_low_mhz 2.8 (limit 2), as r_out of M5C did in F4. The sense
  low-pass is now 250 kOhm / 0.4 pF (1.6 MHz): cf_low_mhz 0.9-1.7 over the corners.
- A slower integral (1:10.8 mirrors, servo crossover 65 kHz) kept cf_low lower but the return wound
  C_INT for ~3 us and VS2 stood 0.13 V high 10 us later: ovl_err_pct 4.8 (tt), 10.1 (slow_cold).
- State (schematic, lead's plain ngspice runs of the ambient and overload decks and `signoff sim`
  of ac, loop, power at each corner): amb_err_pct <= 0.13, ovl_err_pct <= 0.29, pm_servo_deg 68.6-75,
  settle_us 23-40 at every corner.

## F15 pulse_response on the extracted core, slow_cold (6.33 kOhm, limit 6.25)
- Symptom: with the drawn core extracted, the untrimmed 80 uA peak over 80 uA was 6.33 kOhm at
  slow_cold (schematic 6.21); rt10 rose 1.7 % (the wiring on VS2 counts as C1: k 1.40 -> 2.03),
  while bandwidth rose to 176 MHz at slow_hot and phase margin to 69 deg (the extracted fingers
  share their diffusions, less junction capacitance than the schematic's devices).
- Attempt 1 (kept): the bandwidth bought back as damping. R_z 50 -> 75 Ohm alone: 6.20 kOhm, 166 MHz
  at slow_hot; C_X 3.2 -> 3.55 pF alone: 6.22 kOhm, 170 MHz; both: 6.10 kOhm, 160 MHz at slow_hot,
  phase margin 75 deg (`signoff sim ... pulse --corner slow_cold --samples 0`, `ac --corner slow_hot`,
  extracted, on scratch copies).

## F16 Nothing clamped IN (review R13)
- Symptom: 80 uA for 1 us took IN to 5.7 V at tt (VDD 3.3 V).
- Fix: tia_clamp, a PMOS from IN to VSS with its gate on VBN (~50 mV under IN at rest, ~1 V under
  its threshold): 1 mA holds IN at 2.16-2.32 V over the corners, < 1 nA and ~36 fF at rest; an NMOS
  with gate and source on VSS for IN below VSS (off at rest). Cost (same decks with and without
  it): noise +0.01 pA/rtHz at slow_hot, bandwidth -1.2 MHz.
- A first negative side of 2 um took IN to -1.9 V for -1 mA out of IN; 10 um gives -1.1 V. No
  gate-on-VSS device holds -0.3 V at 1 mA; a photodiode does not drive that current (no row).

## F17 Layout of the core: what the drawing met
- LVS open on C_X's top plate, with MIM.e and TM1.b errors: the cmim PCell insets its TopMetal1
  plate 0.32 um from the MIM edge for a 46 um cap, so a tab drawn from the MIM edge missed it. Fix:
  the tab starts 2 um inside the plate.
- LU.a in tia_gain2 (P+ over 20 um from a well tie): 20 um fingers on a 180 um M5 with one tap
  column. Fix: n-tap rows along each PMOS, above its source bus and under the other.
- DRC M2.d/M3.d/M4.d (metal area) on 1x1 via stacks that skip layers: 2x2 stacks there. Off-grid
  vias where R_z's stacks were 20/3 um apart: 5 um spacing.
- C1T in three pieces once every C1T link under the IN lines was dropped: the links stay below the
  lines' span, and the script asserts C1T is one piece.
- The kit's via_stack PCell fails (TypeError) with its cut counts as strings; the script passes
  each declared integer parameter as an integer.
- Two layout runs at once clash in the kit's PCell library, which writes a fixed file under /tmp
  (FileNotFoundError on /tmp/bondpad_code_pre.py): `make layout` draws one cell at a time. signoff
  builds two planted faults at once, and the R8 fault's build failed so: layout/draw.py now gives
  each run a temporary folder of its own before the library loads (three runs at once then passed).
- The planted layout fault (one C1 unit's plate on VS2) moves the array's own ratio row by one unit
  in 33 (4.13 -> 4.01, inside its bounds): only LVS catches it.

## F18 The Verilog-A model against the transistors (model bench)
- First cut 34.7 % off at tt: the bias lines' RC-filtered low-frequency noise had been fitted as M5's
  and M1's flicker, which inflated both at 50 MHz. Fix: each device's noise split by block and net
  with noise_terms' rules, the bias lines as their own low-passed terms.
- |Z_T| 5 % high: the servo's sense input on VS2 (250 kOhm and 0.45 pF) counted as a capacitor. Fix:
  an RC branch.
- Bandwidth 6 % low: the kit's charge models are not reciprocal, so M2 and M6 need a
  transcapacitance each (c_t2 ~ -0.22 pF, c_t6 ~ +0.58 pF).
- VS2 above ~60 MHz needs a branch with a negative resistance (the cascode's excess phase); its fit
  is rough (up to ~50 % near 60 MHz), so the model's peaking at 150-250 MHz is 2-4 % high and its
  bandwidth 2-3 % high.
- A new internal node (the cascode's gate line) gave |Z_T| = 155 kOhm in ngspice 45 even with its
  capacitance at zero; a 1 pS leak to VSS (as the project's rshunt) fixed it; cause not found.
- gm5 read 2.0 mS at slow_hot (M5's op gm 4.7 mS): the ac source in series with M5's gate line
  divides against the bias block's filter capacitor. Fix: gm5 = i(VS2)/v(VBP); gamma5 then reads
  0.9 instead of 2.2, the noise unchanged.
- State: noise_err_pct 0.8-1.2 % at the five corners, |Z_T| at 10 MHz within 0.2 %, bandwidth
  within 2.7 % (`signoff sim signoff/jortia.toml model --corner C --samples 0`, each corner, tree at
  a9a8e7d with the model; whole-run figures in README.md).

## F19 ac bench read |Z_T| at 10.013 MHz
- Symptom: `ac dec 40 10k 2g` puts index 120 at 10.0134 MHz, not 10 MHz: ngspice stretches the
  step so that the stop frequency lands on a point (5.3 decades).
- Fix: the sweep stops at 1 GHz (whole decades); index 120 is 10 MHz exactly. Effect on rt10_kohm
  ~0.01 % (in band).

## F20 The yield record on the model (make yield)
- With the OSDI model, `altermod m a = 1 b = 2` set only `a` and dropped the rest without a word:
  benches/yield_run.py sets one parameter a command and reads each back.
- One libngspice session keeps every plot: after ~3,700 analyses each command took ~0.3 s and the
  process held 1 GB. `destroy all` after each reading.
- The model's code step is ~3 % smaller than the trim constants': at tt its Z(0)/Z(8) is 0.8167 and
  Z(15)/Z(8) 1.1604, against 0.8113 and 1.1652 from trim/constants.py (the model bench's C1 fit gives
  k 3.03 and alpha 0.029, characterise.py 2.03 and 0.010). The trim's neighbour step absorbs it; the
  model's C1 array fit is open (state: the model's |Z_T| at code 8 is within 0.2 % of the
  transistors' at tt, ss and ff).

## F21 The second stage's stack had no room for a hot pulse or a second echo (review R16)
- Symptom: linearity_hot 4.92 % (slow_hot), echo_pair_80ua 8.3 % (slow_cold) and 37 % at slow_hot,
  where no row ran it (extracted core, `signoff sim` at 5241db9).
- Analysis (plain ngspice, extracted core, code 8, two 80 uA x 5 ns pulses 100 ns apart; volts, VDD
  3.0 V; "peak" is the worst instant of the second pulse). Two stacks share VS2: VDD -> M5, M5C ->
  VS2 -> M2 -> OUT1 -> R2, and VS2 -> Vsg2 -> X -> M1C -> N1 -> M1. Each full-scale pulse lowers VS2
  by Q/C2 ~0.35 V for microseconds (A0*C2*Rbias1), so the second pulse starts 0.33 V low.

  | | slow_hot, before | slow_hot, built | slow_cold, before | slow_cold, built |
  |---|---|---|---|---|
  | VDD - N5 (M5) / N5 - VS2 (M5C), rest | 0.465 / 0.410 | 0.465 / 0.410 | 0.348 / 0.285 | 0.348 / 0.285 |
  | VS2 rest / at the 2nd pulse's start / least | 2.125 / 1.791 / 1.434 | 2.125 / 1.792 / 1.444 | 2.366 / 2.029 / 1.667 | 2.366 / 2.030 / 1.682 |
  | X rest / least (Vsg2 0.74 V at rest) | 1.379 / 0.473 | 1.383 / 0.687 | 1.483 / 0.749 | 1.486 / 0.792 |
  | OUT1 rest / most | 1.288 / 1.586 | 0.753 / 1.244 | 1.251 / 1.712 | 0.732 / 1.216 |
  | N1 rest (M1's drain) | 0.669 | 0.442 | 0.423 | 0.288 |
  | M2 least Vsd (VS2 - OUT1) | 0.043 (triode) | 0.285 | 0.092 (triode) | 0.557 |
  | M1C least Vds (X - N1) | 0.042 (triode) | 0.275 | 0.353 | 0.528 |
  | echo80_err_pct | 37.1 | 1.07 | 8.32 | 0.48 |
  | VS2's capacitance besides C1 and C2 (k, units of 125 fF) | 2.03 (no well) | 2.63 | - | - |

  The last line counts as C1: k rose by 0.6 units (75 fF) once M2's n-well junction (967 um2, 125
  um around) was counted (F22), and the trim constants were regenerated with it.
- Cause: OUT1 rested at I_SS*R2 ~1.29 V, held up by the NMOS follower's floor (Vgs6 + its sink,
  ~1.1 V at fast_cold), so M2 ran out of Vsd; and M1's drain N1 sat at 0.67 V at 125 C (MC1, a narrow
  long diode in strong inversion, rose with temperature while M1C's Vgs fell), so X's ~0.9 V fall in
  two echoes took M1C into triode.
- Fix (kept; each change run alone first on the extracted core, then together):
  1. OUT1's DC sink MK in tia_gain2 (0.5 mA, 10x the bias block's MKD, L = 2 um): R2 carries I_SS -
     I_K, OUT1 rests at 0.61-0.75 V over the corners. Cost: its noise, 2.78 -> 2.98 pA/rtHz at
     slow_hot (limit 4); its r_o ~80 kOhm beside R2 (-1.5 % gain; R2 1.0 -> 1.03 kOhm).
  2. A PMOS follower (M6 in an n-well on OUT, M7 sourcing 1.2 mA from a line of its own, VBF):
     no floor under OUT1. OUT now rests at 1.33-1.69 V (was 0.30-0.53 V).
  3. MC1 1.3/1 um -> 1/0.45 um (M1C's L): N1 0.29-0.44 V over the corners (was 0.42-0.69).
- Met on the way:
  - An ideal sink of 0.55 mA and the PMOS follower alone gave echo80 1.3 % at slow_hot; with N1 0.2 V
    lower, 0.26 %.
  - M7 on M5's gate line VBP put OUT on I_SS through M7's gate-drain overlap: |Z_T| -8 % and psrr
    23.7 dB at slow_cold. A line of its own (VBF) fixed it; with 5 pF VBF lagged VDD by 1.2 % (psrr
    31.4 dB), 20 pF gives 0.5 % (33.1 dB).
  - The sink at L = 4 um cost 12 MHz of bandwidth at slow_hot (drain capacitance on OUT1); at 2 um,
    8 MHz, bought back with R_z 75 -> 60 Ohm (the 80 uA peak had fallen with the lower OUT1 pole: 50
    Ohm gave 165 MHz and a peak of 6.11 kOhm at slow_hot, 60 Ohm 159 MHz and 6.08).
- State (`signoff sim signoff/jortia.toml ... --samples 0`, extracted, before the whole run):
  linearity_hot 0.18 %, echo_pair_80ua 1.07 % (slow_hot) and 0.48 % (slow_cold), bandwidth 158.8
  MHz, pulse_response 6.08 kOhm at slow_hot, psrr 32.3 dB, noise 2.98 pA/rtHz; the whole run's
  figures are in README.md.
- Edges of the class, printed by the echo bench and not judged: a second echo 30 ns after the first,
  0.87 % at slow_hot; a third full-scale echo 100 ns after the second, 17.8 % at slow_hot (0.02 % at
  slow_cold): three falls of VS2 (~1.05 V) take X under M1C's edge at 125 C. The ports state it.

## F22 The n-wells not on VDD were in no netlist (review R22)
- Symptom: M2's n-well on VS2 (967 um2, 125 um around, as layout/draw.py draws it) and M5C's on N5
  carried a junction to the substrate that neither the schematic nor Magic's extraction holds; the
  PMOS follower added a third, M6's on OUT. On VS2 it counts as C1.
- Cause: Magic extracts no well diode, and the kit has no n-well device that LVS would match.
- Fix: circuits/tia_wells.sp, the kit's ddnwpsub junction (area and side-wall capacitance, leakage)
  sized from each well as drawn, written by layout/wells.py (make wells) and included by the top
  cell, so that every deck, the model bench and trim/characterise.py count it. signoff/pending
  keeps a 'tool:' row (nwell_junctions); tests/test_circuits.py checks the file against its
  generator.
- Effect (the circuit at f205626, trim/characterise.py at tt on the extracted core, and
  `signoff sim signoff/jortia.toml pulse --corner slow_hot --samples 0`, each also on a copy with the
  junctions commented out): k 2.62 -> 3.18 units of 125 fF (the wells ~0.55 units, ~70 fF; F23's
  keeper adds as much again: 2.63 with the wells and no keeper), Z_T(code 8) at tt 5.086 -> 5.153
  kOhm, pulse_response at slow_hot 6.011 -> 6.093 kOhm (limit 6.25, 2.5 % inside). The trim constants
  are regenerated with them; the mid code's gain sits 1.3 % higher, so the trim lands one to two
  codes lower (tt code 7, slow_hot 3, fast_cold 11 of 0-15: the reach holds). The untrimmed gain was
  not re-centred (one fixed C1 unit fewer would move pulse_response ~2.4 % down, a redraw of the
  array's common centroid); pulse_response keeps 2.5 % to its limit.

## F23 Devices past the kit's rating at 3.6 V (review R17)
- Symptom: the stress bench (`signoff sim signoff/jortia.toml stress --corner C --samples 0`, the
  core extracted, the circuit at bbdfda2) read v_max_v 3.63 V at fast_cold and 3.64 V at
  fast_hot (limit 3.3), v_max_short_v the same (limit 3.0). Offenders at fast_cold, by cause:
  - the trim switches (L 0.45 um) of a set bit: gate on the TRIM pin, |Vgs| and |Vgd| 3.60-3.63 V;
  - the start-up detector: MDET |Vsg| 3.58 V when X floors on an overload, MDS |Vds| 3.59 V at rest
    (S at VDD over one device);
  - M2 (L 0.4 um): |Vds| 3.27 V some 4 us after the clamp case's 1 mA x 1 us: the input's DC is a
    few mV off, X rails high for microseconds until the servo recovers, M2 turns off, M5 pulls VS2
    to VDD - 0.12 V while the sink MK pulls OUT1 to 0.22 V;
  - the servo's MA: |Vgb| 3.48 V in the same recovery (its gate on VS2's low-pass);
  - the input clamp's MCP (L 0.45 um): |Vgb| 2.99 V at rest at fast_hot, on the edge of 3.0 V.
- Fix (kept):
  1. tia_trim: each gate Gb from TRIMb through ~100 kOhm, held by three NMOS diodes at 2.46-2.76 V
     over the corners (2.69 V at 3.6 V, fast_cold); no MOS gate on a TRIM pin. Switches 2.72 V.
  2. tia_servo: MDET's gate through RDG with two PMOS diodes from VDD (|Vsg| <= ~2.2 V when X
     floors); MDS under a cascode MDSC (gate VBPC) and a PMOS MDSL (gate VBK) that stops S at ~1.7 V
     when MDET is off, so S never spans the rails. A first cut put an NMOS diode under S: its gate,
     on S at VDD in operation, saw 3.59 V to its bulk.
  3. tia_keep: MKP (PMOS 200/0.5 um, well on VDD, gate a PMOS diode drop under VDD) carries M5's
     current from VS2 into OUT1 once VS2 rises ~0.25 V above rest: M2 2.62-2.84 V, MA 3.28 V at
     fast_cold. Sizes: MKR W/L 1 gave M2 2.62 V but overload_recovery 1.20 % at slow_cold (0.28 %
     without a keeper); W/L 2 gave 0.31 % but MA 3.35 V; W/L 1.4 gives 0.45 % and MA 3.28 V.
     A clamp on VS2F (MCF, a PMOS from VS2F to VB1's node) held MA too but, with the keeper, put
     overload_recovery at 2.20 % (the servo's sense clipped): removed.
  4. tia_clamp: MCP 100/0.45 -> 110/0.5 um, the rated length (its gate-bulk voltage is static).
- Attempts on M2 before the keeper (extracted core, fast_cold clamp case; none kept):
  (a) a keeper with its gate on VBPC, W 100 um: M2 3.10 V, rt10 +5 %, pulse_response 6.19 kOhm at
  slow_hot (VBPC leaves it ~0.6 V of |Vgs| at rest: on); W 300 um: M2 2.81 V, pulse_response 6.41;
  (b) M2 at L 0.5 um (rated 3.3 V): 3.31 V, echo_pair_80ua 2.15 % at slow_hot, pulse_response 6.17.
- State (`signoff run signoff/jortia.toml` at the commit README.md's table names): device_voltage
  3.28 V at fast_cold (MA's gate-bulk, clamp case), device_voltage_short 2.78 V at slow_cold; every
  locked row held. MA keeps 0.6 % to 3.3 V: its gate follows VS2's low-pass, and VS2 rests 0.6 V
  under VDD at fast_cold, so its |Vgb| is 3.0 V at rest. Power-up (printed, not judged): devices
  above 3.3 V for up to 109 us at fast_cold, in the 1 ms ramp at code 15 (the servo's MBF and PAO
  109 us, MSU and MDSL ~100 us, the bias block's MPN2 99 us), each back under 3.3 V by the run's end;
  107.6 us at fast_hot, 0.06 us at tt, none at the slow corners.
- Past the bench's case (plain ngspice on the extracted core at 913aa4c, fast_cold, code 0, one run
  each, not a bench): 2 mA for 2 us into IN gives M2 2.72 V, MA's gate (VS2F) 3.28 V, MDET 2.18 V;
  1 mA for 10 us gives M2 2.76 V and VS2F 3.29 V. The keeper holds VS2 at ~3.29-3.30 V whatever the
  overload's size and length, so MA stays just under 3.3 V: its margin is the thinnest of the part,
  and a lower clamp level for VS2F than the keeper's is the next step if the rating tightens.

## F24 A 5 uA ambient step and one strong return (review R18, R19)
- Symptom (plain ngspice on the extracted core at 80149bf, tt, a train of 40 uA probes against the
  same train at rest): after a 5 uA step on (1 us edge) the probe reads -79 % 5 us after the edge and
  -37 % at 10 us; after the step off +4.3 % at 5 us; after one 800 uA x 5 ns return +25.5 % at 3 us,
  +18.8 % at 5 us and +4.4 % at 7 us. The new benches at 80149bf (`signoff sim ... ambient|overload
  --corner tt`): amb5_err_pct 79.1, ovl_window_err_pct 16.5.
- Cause, from the waveforms (VS2, VB1, VC, X, IN):
  - Step on: 5 uA needs VB1 ~98 mV lower (VC 172 mV: MBF follows VC with ~0.57 V/V). X rails 0.1 us
    before the edge ends and the linear servo slews VC at its limit, 11.8 mV/us (0.36 uA into
    30 pF), for ~13 us. The step off is faster only because the start-up detector (X near VDD) feeds
    3 uA into C_INT.
  - Return: IN clamps, X rails for ~0.5 us and VS2 sits ~1.75 V low for ~1.5 us. The PI integrates
    that excursion (VC -45 mV at 2 us); once the C2 loop has brought VS2 back, VB1 is ~24 mV low, X
    rises and VS2 overshoots +0.24 V, and the integral unwinds at its slow rate for ~8 us.
  - The gain is far more sensitive above VS2's rest than below it (VREF shifted by an offset, probe
    at rest, extracted core): tt +0.05/+0.10/+0.15 V give +0.6/+1.6/+6.0 %, -0.2/-0.4/-0.6 V give
    -0.8/-1.3/-2.1 %; slow_cold +0.9/+3.7/+11 % and -1.3/-1.35/-1.4 %. So VS2 must be back within
    about +0.05 V (up) and -0.4 V (down) by the probe.
- The discriminant. Any linear path from VS2 to IN adds an admittance beside sC2; the CF band
  (cf_band, lf_peak_db) keeps it under ~1.3 uS at IN (the servo's crossing near 0.2 MHz), so a linear
  path needs VS2 ~4 V off to carry 5 uA: only an integral (slewing) can, and its slew is what a return
  must not trigger. Numbers (extracted core, plain ngspice): a return keeps X under ~0.4 V for 0.3-0.5
  us and VS2 below VREF - 0.3 V for ~1.5 us (tt, slow_hot); an echo pair of 80 uA takes X no lower
  than 0.68 V (slow_hot; 0.78-1.33 V at the other corners); a 5 uA step holds X on its rail at
  0.07-0.12 V until VB1 has moved. So the slew is keyed on X having sat on its rail for ~1 us (a
  dwell), and it stops as soon as X leaves the rail (VB1 has passed its new level). Its overshoot is
  what repays C2's charge (~1.7 pC at the rail) afterwards, so a resistor (RF) under the node where
  the slew acts keeps that overshoot off C_INT's state. Upward, the keeper pins VS2 short of X's rail,
  and the gain rises within tens of mV, so the other path is a ceiling keyed on size but set a few
  tens of mV over VREF, where nothing of normal operation reaches and the gain error is still ~0.5 %:
  it also returns the integral's wind-up from a return (VS2's overshoot) within ~1 us.
- Attempts (each in a copy of the circuits, plain ngspice, extracted core; a train of probes 2, 3,
  5, 7, 10, 20 us after the edge's or the return's end against the same train at rest):
  1. Behavioural fast path only: 5 uA into C_INT while X < 0.4 V (or > VDD - 0.5 V) for longer than
     a 1 us RC dwell on that flag. tt: step on +64 % at 5 us (VC 58 mV past its level: the linear
     integral winds during the repay, and the fast path stops late); off +4.3 %; return +18.8 % at
     5 us. With 10 uA and 4 kOhm under C_INT: on +51 %, return +12 %.
  2. Behavioural hold of the linear integral below the window (VS2F < VREF - 0.3 V) with attempt 1's
     fast path: return within 2.0 % from 2 us, but step on +76 % at 5 us (the state below the window
     is held without end). A fast path keyed on VS2's window alone: return +65.8 % (a return stays out
     of the window longer than 0.7 us). A hold released after a 2.2 us dwell (notes/attempts/
     dc_path_prototype.sp) met both at tt, behaviourally.
  3. Behavioural fast path (10 uA while X < 0.35 V for a 1 us dwell), a ceiling (100 uS over VREF +
     50 mV) and 8 kOhm under C_INT, no hold: within 1.7 % at tt, slow_cold, slow_hot and fast_hot (5
     us on for the steps, 2 us on for the return). 20 uA limit-cycled; 4 kOhm left VS2 low at 5 us.
  4. Transistors (kept, circuits/tia_servo.sp): the X detector (a PMOS pair, MXR weak with its gate on
     VSS, MXD and MXD2 on X and on X through a 0.7 us RC), NXFO's 10 uA, the ceiling (an undegenerated
     pair against a reference of 0.7 of its tail from the same device type, x3 into NI) and RF. On the
     way: the ceiling's reference from VBP against a tail from VBN moved its threshold from ~0 (fast_cold,
     on at rest) to ~+0.13 V (slow_hot); sensing VS2F instead of VS2 let a return's overshoot through
     (+4.4 % at 2 us, tt; VS2F lags 0.1 us); 4 and 12 kOhm for RF (slow_cold, step on -2.1 % at 5 us);
     X through 1 MOhm rppd and MXD 10 um wide cost 1.2-1.7 MHz of bandwidth at slow_hot (the
     resistor model's capacitance and the gate on X): 4 MOhm rhigh and 4 um; 100 kOhm in RP + RF left
     lf_peak_db ~0.08 dB over its value before, 108 kOhm puts it under at four corners (0.02 dB
     over at fast_hot; CI run at d86b352 against plain `signoff sim ... ac` at 80149bf). The servo loop with the
     ceiling engaged (loop bench, a 1 uA test current out of NI that only the ceiling can return):
     x10 into NI crossed at 3.3 MHz with no phase margin (-9 deg, tt); x3 crosses at 1.3-1.5 MHz with
     29-33 deg (tt, fast_cold, slow_hot), x1 at 0.35-0.6 MHz with 34-49 deg but let the return's
     overshoot through (slow_cold +3.9 % at 2 us); the ceiling fed below RF (into C_INT alone) had
     none. x3 is kept: the rows hold with 0.4 % to spare (train runs: steps within 1.5 % from 5 us,
     the return within 1.6 % from 2 us, four corners), and the ceiling is engaged only for the
     microseconds of a recovery. A faster sense of the servo loop (its follower MBF, C_VB1) is
     what would buy phase margin there.
- Edges of the class (plain ngspice on d86b352's circuit, extracted core, a train of probes 2, 5, 7, 10,
  20, 50 us after the edge's or the return's end against the same train at rest): a 10 uA step on
  within 1.61 % from 5 us (slow_cold; 0.44 % at tt), off within 0.54 % (tt); a 1.6 mA x 5 ns return
  within 1.66 % from 2 us (slow_hot; 1.11 % at tt).
- State: met; the whole run's figures are in README (rows ambient_step_5ua, overload_window; loop
  bench pm_servo_ceil_deg). Open: 29-33 deg with the ceiling engaged is under the 50 deg that the
  small-signal servo row holds (phase_margin_servo judges the loop at rest). Left: the fast path's dwell keeps ~1 us of memory (XD recovers with its RC), and
  a return within ~1 us after a step's settling starts the slew at once.

## F25 The next shot's gain, the follower's cascode and bandwidth for OUT1's wiring (review R25, R27, R28)
- Symptom (R25; bench next_shot at 85cfc67, `signoff sim signoff/jortia.toml next_shot --corner C
  --samples 0`, extracted core): next_shot_pct 3.13 % at fast_cold (probe 2 us after the pulse; 0.23-
  0.47 % at the other corners); the keeper MKP carried 11.1 uA at rest there (0.025-0.55 uA elsewhere).
- Cause: MKP's gate sat a PMOS diode under VDD, and VS2 rests 0.61 V (fast_cold) to 0.88 V (slow_hot)
  under VDD; VS2 came back ~61 mV over rest 2 us after the pulse and MKP's current moved with it. A DC
  sweep of MKP alone (each corner's rest levels) showed that a gate on VBPC, the line VREF is MF's
  weak-inversion Vsg above, leaves 2-9 nA at rest at every corner (MKP's body effect keeps it under
  MF's density); but on a fixed gate no single device goes from nA at rest to ~1 mA within the 0.24 V
  that fast_cold leaves between VS2's rest and 3.23 V (MA's gate).
- Fix, the keeper: a sense MKQ with its gate on VBPC, mirrored x10 into RKG (200 kOhm), pulls MKP's
  gate GK down once VS2 is ~0.15 V over rest, so MKP shrank 200 -> 40 um. First cut: GK returned to
  VBPC, MKQ a fifth of MKP: 0.5-2 nA at rest, ~1 mA at 0.18-0.30 V over rest (DC sweep); in the clamp
  case (plain ngspice, 1 mA for 1 us) VS2 at most 3.19 V at fast_cold (3.28 before), 3.10 V at
  fast_hot, OUT1 no lower than 0.45 V (without any keeper: 3.56 V and 0.06 V at fast_hot). But the
  whole run (`signoff run`, 4 of 27 trim points and the stress bench's power-up at slow_cold) found a
  second state: the mirror's current through RKG loaded VBPC's 200 kOhm filter, VBPC fell to 1.2 V and
  the keeper latched on (the model bench's block deck converged there: model_pulse 79 %, g_kp 6.7 mS
  at fast_cold), and source stepping failed. Kept: RKG to VDD (only MKQ's gate on VBPC), MKQ 2/5 of
  MKP: under 1 nA at rest, ~1 mA at 0.18-0.30 V over rest, VS2 3.18 V for 1 mA at fast_cold (8 um:
  3.20 V); the trim points, the model bench (model_pulse 0.44 % at fast_cold) and the stress bench
  at slow_cold converge.
- Then VS2's return itself: fast_cold still read +1.02 % at 2 us (40 uA probes 1, 2, 5 us after the
  pulse, plain ngspice). The gain rises with VS2's DC (VREF offset, probe at rest: fast_cold
  -0.22/+0.36/+1.00 % at -30/+30/+60 mV, slow_cold +0.77 % at +30 mV; M5C nears its edge: VREF's
  offset under it is MF's weak-inversion term, by hand ~35 mV cold and ~70 mV hot), and the PI's integral stores the pulse's ~0.4 V dip of
  VS2, which comes back +35 to +60 mV over rest 1.5-2.5 us after the pulse. Attempts:
  1. VREF lower (MFI's current /3, l 1 -> 3 um): next_shot 0.48 % at fast_cold, but echo_pair_80ua
     2.41 % at slow_hot (1.18 % before): the second echo's room is VS2's rest. MFI /2: 0.66 % and
     1.87 %. Not kept.
  2. C_INT 30 -> 45 pF alone: next_shot 0.41 % at fast_cold, but ambient_step_5ua 2.13 % at slow_cold
     (the fast path and the ceiling slew 1.5x slower). C_INT 60 pF: 0.34 % (plain ngspice), not run
     further (area).
  3. The integral /1.5 by the pair's gm (degeneration 960 -> 1490 um) with RP x1.5 (P term kept):
     next_shot 0.51 %, ambient 1.38 %, overload_window 1.59 %, but cf_band 2.07 MHz at fast_cold.
  4. C_INT 45 pF with the fast path 15 uA: ambient 1.94 % at slow_cold (the ceiling still x3).
  5. Kept: C_INT 45 pF, fast path 15 uA, ceiling x4.5, RF 8 -> 5.3 kOhm and RP 100 -> 103 kOhm (the
     same slews and I*RF as before into 1.5x the capacitor): next_shot 0.42 % at fast_cold, 0.07-0.35 %
     elsewhere; ambient_step_5ua 1.21 % and overload_window 1.58 % at their worst corners before (slow_cold,
     slow_hot); phase_margin_servo 74.2 deg, pm_servo_ceil_deg 30.2 deg, cf_band 1.81 MHz and
     lf_peak_db 4.42 dB at fast_cold (4.54 before). Cost: C_INT's area x1.5 (~0.01 mm2 more).
  The planted fault keeper_onset_vdd (the sense back on a PMOS diode under VDD) reads 36 % at
  fast_cold (MKP 0.8 mA at rest), 0.35 % at tt. With the kept keeper next_shot reads 0.51 % at
  fast_cold (0.42 % with the first cut).
- R27 (`signoff sim ... ac --corner slow_hot`, a 50 fF capacitor added on OUT1 in the top cell in a
  copy of the tree): with the new keeper and the cascoded follower, 156.4 MHz unloaded and 151.7 MHz
  with 50 fF. M6 (the follower, its gate on OUT1) 450, 400 and 800 um instead of 600 gave 151.2,
  150.8 and 151.1 MHz with 50 fF (the follower's pole into OUT's 1 pF, not only OUT1's load). C_X
  48.5 -> 47.1 um (tia_input, drawn): 156.8 MHz with 50 fF added, 161.7 MHz without; phase_margin
  70.5 deg at fast_hot (71.8 before), 72.2 at tt.
- R28 (a helper's runs, `signoff sim ... psrr|ac|pulse|noise|power`): M7C (624/0.5 um) on VBFC, a
  new line of tia_bias (MPF diode, 25 uA from MN4/MN4C, 200 kOhm and 5 pF to VDD). psrr at slow_cold
  32.69 -> 34.30 dB (worst corner), bandwidth at slow_hot 151.86 -> 152.20 MHz, linearity 0.099 %
  (slow_cold) and 0.133 % (slow_hot), noise at slow_hot unchanged (2.975 pA/rtHz), power 12.47 mW at
  tt. A narrower M7C (312 um) gave 151.79 MHz at slow_hot (OUT1's bandwidth fell, 157.5 -> 156.1
  MHz): 624 um kept.

## F26 With IREF absent the supply lands on single devices (review R26): missed, four attempts
- Symptom (stress bench's case iref0, added here: the operating point with IREF = 0 and 200 us after
  IREF falls from 50 uA to 0 in 1 us, VDD at the corner's level, codes 0 and 15; `signoff sim
  signoff/jortia.toml stress --corner C`): before any repair 3.59-3.60 V at fast_hot (MCP's
  gate-bulk 3.55, MCT2 3.49, M7 3.47, MN1C-MN3C 3.35-3.37 V); powerup_over_us ~110 us at the fast
  corners: the same state fills the 20 us before IREF arrives in both ramps.
- Cause: with IREF gone every bias line collapses, and each branch with one device between a rail
  and a node that follows the other rail carries the supply. With a small standby bias the servo
  still parks its integrator at 0 (X reaches only ~0.6-0.8 V, VS2 stays under VREF), so MBF (drain on
  VDD, source VB1), PAO, PHO2 and MSU each carry the whole supply; VBPC goes to VDD - 0.7 V and VREF
  with it (MB's gate-bulk, MF 3.40 V at fast_cold); when IREF falls in 1 us, C_INT holds M1's current
  while the load MPX collapses and X sits on its floor (MPX 3.57 V).
- Attempts (a helper's runs, each `signoff sim ... stress`, fast corners unless named):
  1. Kept: RSB, a 2 MOhm rppd from VDD into the reference diodes: ~1 uA standby (0.70-1.45 uA over
     the corners; 0.83 uA, 1.7 %, more reference with IREF present at tt, power 12.42 -> 12.62 mW).
     The bias block's own devices are back inside (MN1C-MN3C 2.70 V, MCP 3.21 V at fast_hot); still
     3.60 V (MBF, PAO, PHO2, MSU at the operating point with IREF = 0), powerup ~110 us.
  2. More standby (up to 12 uA, 25 % of IREF): the servo holds from ~12 uA and fast_hot passes, but
     MA/MB read 3.24 V at fast_cold and the idle power rises 25 %. Not kept.
  3. Cascodes in the servo (PMOS, gate VBK, own wells) under PAO, PHO2 and MSU, MBF's drain on a PMOS
     diode with a bleed: MBF, PAO, PHO2 fixed; MSU 3.37 V at fast_cold (both devices off, the node
     between them set by leakage), MB/MF and PBO (3.26 V) unchanged. Not kept.
  4. A designed off state (notes/attempts/device_voltage-4-off_state.patch, against 586edd4): an
     absence detector IDLE in tia_bias (a current comparison of MN0's 1/20 against a rhigh reference),
     VREF and VBPC tied to a standby diode level while IDLE is high, a floor under NI, MBF's drain on a
     PMOS diode, a second tail for the servo's pair, bleeds into NC1 and NK, and IREF's removal no
     faster than 1 ms (a datasheet rule). tt, slow_cold, slow_hot, fast_hot within 3.23 V, 2.94 V and
     1 us; fast_cold 3.257 V (MB/MF near the end of the fall), 3.038 V on M2 (short), 2.31 us at
     power-up (MDSL with VBK low, MPX, MXT, M2). It cost psrr at slow_cold 1.9 dB (32.50 dB), bandwidth
     0.6 MHz and lf_peak_db 0.7 dB at slow_hot, and the transient's operating points passed or failed
     source stepping with small size changes (wider MPDS/MPCT/MVR passed fast_cold's iref0, 3.202 V
     and 2.972 V, but four operating points failed). Not kept.
- State: missed; rows device_voltage (3.3 V, the iref0 case counted) and device_voltage_powerup (1 us)
  pending with these attempts (out_of_reach in signoff/jortia.toml). In operation with IREF present
  (rest, an 80 uA pulse, 1 mA for 1 us, one 800 uA return) every device is within 3.23 V (the
  keeper, F25). What is left: an off state whose switches act with enough gate drive at fast_cold,
  checked for convergence (an operating point then a transient) at every corner and code before each
  stress run, and a start-up that holds VBK and X within their levels in the 1 us ramp; the datasheet
  states IREF's sequencing meanwhile.
- Open after the kept keeper (stress bench at 7b2afcb, `signoff sim ... stress --corner fast_cold|
  fast_hot`): with GK resting at VDD, MQO alone carried the supply (3.60 V at rest, 3.73 V as OUT1's
  step in the clamp case kicked GK over VDD, fast_cold; 232 us over 3.3 V at power-up): MQC, a
  cascode with its gate on VBPC, added, not yet rerun. At fast_hot in the clamp case M2's Vgd reached
  3.09 V (short device, limit 3.0): the keeper, its gate now starting from VDD, engages later than
  the first cut (2.78 V there). The power-up decks of that run took ~10 minutes each (60 s before).
  MQC takes MQO's rest voltage; M2's Vgd and the slow decks were the keeper's loop ringing (F27).
  With MQC and CGK (stress bench on 5d918f1's circuits, every corner) the largest with IREF present
  is 3.17 V (MA, fast_cold), M2's Vgd 2.70 V at fast_hot, and the power-up decks take ~100-150 s.

## F27 The keeper rang once engaged (review R25, R17)
- Symptom (stress bench at 7b2afcb and at 982c1ca, `signoff sim ... stress --corner fast_cold|
  fast_hot`): M2's Vgd 3.09 V at fast_hot in the clamp case (short device, limit 3.0 V), and the two
  power-up decks took 10-20 minutes each (60 s before the keeper); MQC (982c1ca) did not change the
  time (the fast_cold decks still ran after 20 minutes and were stopped).
- Cause: the keeper's loop (VS2 -> MKQ -> x10 mirror -> GK -> MKP -> VS2) oscillated at ~19 MHz
  whenever it engaged: in the clamp case at fast_hot, from 2.95 us on, VS2 swung 2.65-3.15 V, GK
  0.6-1.6 V and OUT1 0.23-1.43 V (M2's Vgd peaks are OUT1's dips), for as long as X stayed railed
  (the raw file of that run). GK had only MKP's gate on RKG's 200 kOhm, a pole close to VS2's own;
  the loop's gain once engaged is about GK's swing over MKQ's n*kT/q (an estimate), too much for two
  such poles. A keeper removed in a copy ran the same 60 us of power-up in 17 s.
- Attempts (plain ngspice, clamp case to 4.5 us at fast_hot, code 15, build/ex: not a bench):
  1. RKG 20 kOhm with MKQ 4x wider, no capacitor: still stepping finely after 3 minutes, stopped.
  2. RKG 20 kOhm with 1 pF on GK: held (2.64 V), but MKQ twice as wide, the mirror x20, or 0.5 pF
     rang again: a margin of less than 2.
  3. Kept: CGK, 1 pF (MIM) from GK to VDD with RKG's 200 kOhm: a 200 ns dominant pole. Held at
     fast_hot (M2's Vgd 2.70 V), fast_cold, slow_hot, slow_cold and tt, in the 800 uA return too (fast_hot, fast_cold); 0.5 pF
     held as well (2x margin kept). GK comes back with RKG*CGK as X returns (fast_cold:
     1.6 V at 3.8 us, 3.55 V at 4.5 us). 60 us of power-up at fast_cold ran in 16 s.
- The stress bench's fast ramp then stopped with 'Timestep too small' at fast_cold, code 15, 12 us
  after IREF arrived, as X fell back and M2 took M5's current from the keeper: at 100 ns steps
  (itl4 40 made no difference); at 50 ns and 20 ns the edge passes smoothly. The fast ramp's steps
  are now at most 50 ns.
- R27 again with CGK (`signoff sim ... ac --corner slow_hot`, 50 fF added on OUT1 in a copy of the
  tree at b68267d's circuits): 156.66 MHz (156.8 before CGK; R27's bar, 153).
- Missed with it: pulse_response (untrimmed 80 uA peak, code 8) reads 6.153 kOhm at slow_hot in the
  whole runs at b68267d and cd09705, 1.55 % inside its 6.25 limit where every locked row keeps 2 % (6.096 at
  d86b352, before C_X moved): C_X's smaller Miller pole peaks the pulse. Open
  (signoff/pending margin_pulse_response); not yet attempted.

## F28 CI's time (the bar: under 30 minutes on 8 cores)
- Symptom: `.ci/run` at 84ede45 did not finish within the CI's 7200 s: the stress bench's power-up
  decks ran 10-20 minutes each (the keeper ringing, F27).
- After CGK, the whole run (`signoff run signoff/jortia.toml` at b68267d, 8 cores) took 47.7 minutes:
  spec 2247 s, faults 612 s, 19,800 s of CPU. Each run's wall time in that run (a folder's birth to
  its last file, 8 runs at once): trim 91 runs ~58 s each (5,260 s), pulse 21 runs ~200 s (4,230 s),
  power 5 runs ~500 s (2,500 s), ambient 4 runs ~330 s, stress 5 runs ~220 s (four ngspice processes
  each), model 5 runs ~170 s, next_shot 5 runs ~130 s, clamp, loop, overload ~95 s, ac ~60 s; the
  faults' stage reruns stress, next_shot and ac at five corners each. The three drawn blocks' runs
  take ~50 s together. Alone, one pulse run at slow_cold took 86 s (243 s inside the whole run).
- Changes that leave the figures as they were: the pulse bench's pulse at 5 ns instead of 50 ns
  (the 80 uA peak the same to 7 digits, ~19 % of the bench's time); the power bench's 1 ms ramp at
  steps of at most 500 ns instead of ngspice's default (tstep, 100 ns): startup 24.057 us and power
  12.613 mW at tt as before, 134 s alone.
- The whole run at cd09705 with both: every figure of its values.csv equal to b68267d's; 31.9
  minutes (spec 1480 s, faults 435 s, 13,750 s of CPU). Its trim runs, unchanged, took 38 s each
  (58 s at b68267d): the machine's own speed moves the time by as much as the changes did.
- `.ci/run` on a fresh clone (empty HOME, ../shared beside it), green: 29:53 at b3bb9ff (spec 1410
  s, faults 288 s) and 26:37 at 8c8f495 (spec 1202 s, faults 314 s), under the 30-minute bar with
  little to spare: the machine's speed alone moves it by minutes.
- The whole run at adb4071 (RCX ~130 Ohm, the stress bench's fast ramp at 20 ns steps, F29): 27.0
  minutes (spec 1224 s, faults 396 s, 11,190 s of CPU), with no helper running beside it.
- `.ci/run` on a fresh clone at 3338114 (empty HOME, ../shared beside it): green, but 33:09, over
  the 30-minute bar (spec 1474 s, faults 440 s; 229 min of CPU). The same run's spec stage took
  1224 s in the whole run at adb4071: the stress bench's fast ramp at 20 ns steps (F29) and the
  machine's speed. Not yet mended.
- `.ci/run` on a fresh clone at 1e25729 (the same circuits and benches): green in about 17 minutes
  (spec 691 s, faults 233 s), with nothing else running: the machine's speed, not the benches, made
  the 33:09.
- Left: the rest is the specification's own count of runs (27 + 64 trim points, 16 pulse
  samples, five corners a row, each fault's row at its corners). What is left: operating points
  reused across a run's analyses (every trim point solves four from scratch, ~10 s each, and every
  pulse transient one), which needs nodesets handed between ngspice sessions; not tried here.

## F29 The untrimmed pulse peaked once C_X shrank (review R27, margin_pulse_response)
- Symptom (whole runs at b68267d and cd09705): pulse_response 6.153 kOhm at slow_hot, 1.55 % inside
  its 6.25 kOhm limit where every locked row keeps 2 % (6.125); 6.096 at d86b352 before C_X 48.5 ->
  47.1 um (F25).
- Cause: C_X's smaller Miller pole with the same lead zero (RCX 110 Ohm, ~450 MHz) leaves the closed
  loop less damped, and the untrimmed 80 uA pulse at code 8 overshoots.
- Attempts (`signoff sim signoff/jortia.toml pulse|loop|ac --corner C --samples 0`, in copies of the
  tree at cbef90b with tia_input redrawn; ac with 50 fF added on OUT1):
  1. C_X 47.8 um: pulse_response 6.119 kOhm at slow_hot, bandwidth with 50 fF 154.1 MHz,
     phase_margin 71.2 deg at fast_hot.
  2. C_X 48.0 um: 6.110 kOhm, 153.4 MHz, 71.4 deg.
  3. C_X 47.8 um with RCX 10 x 5 um: 6.044 kOhm, 154.0 MHz, 73.5 deg.
  4. RCX 10 x 5 um (C_X 47.1 um): 6.079 kOhm, 156.6 MHz, 72.7 deg.
  5. C_X 46.5 um with RCX 10 x 6 um: 6.046 kOhm, 159.4 MHz, 74.2 deg.
  6. RCX 10 x 6 um (~160 Ohm, the zero near 300 MHz), C_X 47.1 um: 6.016 kOhm at slow_hot,
     5.893 at slow_cold, bandwidth 163.2 MHz unloaded and 157.3 MHz with 50 fF at slow_hot,
     phase_margin 74.9 deg at fast_hot and 77.7 at tt, noise 3.000 pA/rtHz at slow_hot (2.970
     before). But the whole run at 79a68b8 (`signoff run signoff/jortia.toml`) missed
     overload_window: 2.088 % at slow_cold (1.873 with 110 Ohm; the probe 4 us after the return,
     +2.09 %, where the others read 0.4-1.7 %); and its stress bench stopped at fast_cold, code 15,
     with 'Timestep too small' 11 us after IREF in the fast power-up ramp (steps of 50 ns; 30 and 20
     ns pass that deck, plain ngspice on the run's own deck).
  7. Kept: RCX 10 x 5 um (~130 Ohm, the zero near 370 MHz), C_X 47.1 um: 6.079 kOhm at slow_hot,
     bandwidth 156.6 MHz with 50 fF, phase_margin 72.7 deg at fast_hot (attempt 4),
     overload_window 1.900 % at slow_cold (`signoff sim ... overload --corner slow_cold` on the same
     copy). The stress bench's fast ramp now steps at most 20 ns. The trim's k moves 2.884 -> 2.888
     (make constants); tests/test_production.py's worked figures follow it.

## F30 The documents claimed more than the runs hold (power-up, start-up, the third echo)
- Symptom (cases that no bench of this release runs, so no figure of ours): at fast_cold, code 11,
  VDD from 0 to 3.6 V in 1 us with IREF scaled with VDD from the first instant, servo devices (MBF,
  MSU, PHO2, PAO), the keeper MKP and tia_gain2's devices stay above 3.3 V after IREF is full, until
  the servo has settled (fast_hot likewise). With IREF arriving with VDD, VS2 settles later than row startup's figure
  at slow_cold (IREF 20 us late in the row). At slow_cold and code 3 (a slow part's trimmed code) a
  third full-scale echo 100 ns after the second is not held; the echo bench runs code 8.
- Cause: the datasheet and README put all of device_voltage_powerup down to IREF's absence ("each
  back under 3.3 V once IREF is present"), gave the start-up figure without the row's condition, and
  named only 125 C for the third echo. Until the servo's integrator has charged, VB1 sits near 0 and
  VS2 near VDD whatever IREF does; the stress bench runs power-up only with IREF 20 us late.
- Fix: words only (doc/datasheet_text.md, doc/datasheet.md, README.md; review R30). No circuit or
  bench changes; the rows device_voltage and device_voltage_powerup stay open (F26).
