# Hand-worked cases for trim.procedure.trim.
#
# Plant (unless `measured` is given):
#   gain(code) = r_mid * (1 + gain_error) * (32 + pk + (1 - pa)*code) / (32 + pk + 8*(1 - pa))
#   pk = plant_k (default k), pa = plant_alpha (default alpha): the silicon may differ from the netlist.
# `measured`: explicit |Z_T| in kOhm for codes 0..15 (overrides the formula).
# `fail = { code = c, mode = "raise" | "nan" | "inf" | "zero" | "negative" | "none" }`: measure(c) misbehaves.
# Trim inputs: target (default 5.0 kOhm), k, alpha, tol (default 0.025).
# Expected: expect_code + expect_rt, or expect_error = "window" | "tolerance" | "measurement".
# expect_codes: the codes the procedure asks the plant for, in order (left out where float
# rounding at an exact tie decides whether the neighbour is tried).
#
# Nominal, k = 0, alpha = 0: units(c) = 32 + c, units(8) = 40.
#   s0 = 32/40 = 0.8, s15 = 47/40 = 1.175; window = [5/1.175, 5/0.8] = [4.255319, 6.25] kOhm.
#   code* = 5*40/r_mid - 32 = 200/r_mid - 32.
# k = 4, alpha = 0.1: units(c) = 36 + 0.9c, units(8) = 43.2.
#   s0 = 36/43.2 = 0.833333, s15 = 49.5/43.2 = 1.145833; window = [216/49.5, 216/36] = [4.363636, 6.0].
#   code* = (216/r_mid - 36)/0.9.

# ---- nominal ratio, k = 0, alpha = 0 ---------------------------------------------------------

[[case]]
id = "k0-rmid-3.90-below-window"
r_mid = 3.9            # 3.9 < 4.255319
k = 0.0
alpha = 0.0
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k0-rmid-4.20-below-window"
r_mid = 4.2            # 4.2 < 4.255319
k = 0.0
alpha = 0.0
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k0-rmid-4.26-inside-code15"
r_mid = 4.26           # 4.26 >= 4.255319, inside
k = 0.0
alpha = 0.0
# code* = 200/4.26 - 32 = 46.948 - 32 = 14.948 -> 15
# R(15) = 4.26*47/40 = 200.22/40 = 5.0055 > 5 -> try 14: 4.26*46/40 = 195.96/40 = 4.899
# |+0.0055| < |-0.101| -> keep 15
expect_code = 15
expect_rt = 5.0055
expect_codes = [8, 15, 14]

[[case]]
id = "k0-rmid-6.25-upper-edge-code0"
r_mid = 6.25           # = 5/0.8, upper edge, inside
k = 0.0
alpha = 0.0
# code* = 200/6.25 - 32 = 32 - 32 = 0
# R(0) = 6.25*32/40 = 200/40 = 5.0 exactly -> on target, no neighbour
expect_code = 0
expect_rt = 5.0
expect_codes = [8, 0]

[[case]]
id = "k0-rmid-6.30-above-window"
r_mid = 6.3            # 6.3 > 6.25
k = 0.0
alpha = 0.0
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k0-rmid-4.00-lower-edge-code15-target-4.7"
r_mid = 4.0
k = 0.0
alpha = 0.0
target = 4.7
# window lo = 4.7*40/47 = 188/47 = 4.0 -> r_mid on the lower edge, inside
# code* = 4.7*40/4.0 - 32 = 47 - 32 = 15
# R(15) = 4.0*47/40 = 188/40 = 4.7 exactly -> on target, no neighbour
expect_code = 15
expect_rt = 4.7
expect_codes = [8, 15]

[[case]]
id = "k0-rmid-5.00-mid"
r_mid = 5.0
k = 0.0
alpha = 0.0
# code* = 200/5 - 32 = 8; R(8) = R_mid = 5.0, not measured again; on target
expect_code = 8
expect_rt = 5.0
expect_codes = [8]

[[case]]
id = "k0-rmid-4.60"
r_mid = 4.6
k = 0.0
alpha = 0.0
# code* = 200/4.6 - 32 = 43.478 - 32 = 11.478 -> 11
# R(11) = 4.6*43/40 = 197.8/40 = 4.945 < 5 -> try 12: 4.6*44/40 = 202.4/40 = 5.06
# |-0.055| < |+0.06| -> keep 11
expect_code = 11
expect_rt = 4.945
expect_codes = [8, 11, 12]

[[case]]
id = "k0-rmid-4.60-gain-error-plus-1pct"
r_mid = 4.6
gain_error = 0.01      # measured R_mid = 4.6*1.01 = 4.646
k = 0.0
alpha = 0.0
# code* = 200/4.646 - 32 = 43.048 - 32 = 11.048 -> 11
# R(11) = 4.646*43/40 = 199.778/40 = 4.99445 < 5 -> try 12: 4.646*44/40 = 204.424/40 = 5.1106
# |-0.00555| < |+0.1106| -> keep 11
expect_code = 11
expect_rt = 4.99445
expect_codes = [8, 11, 12]

# ---- k = 4, alpha = 0.1 ----------------------------------------------------------------------

[[case]]
id = "k4a0.1-rmid-3.90-below-window"
r_mid = 3.9            # 3.9 < 4.363636
k = 4.0
alpha = 0.1
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k4a0.1-rmid-4.20-below-window"
r_mid = 4.2            # 4.2 < 4.363636
k = 4.0
alpha = 0.1
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k4a0.1-rmid-4.26-below-window"
r_mid = 4.26           # 4.26 < 4.363636 (inside for k = 0, alpha = 0, outside here)
k = 4.0
alpha = 0.1
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k4a0.1-rmid-6.25-above-window"
r_mid = 6.25           # 6.25 > 6.0 (upper edge for k = 0, alpha = 0, outside here)
k = 4.0
alpha = 0.1
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k4a0.1-rmid-6.30-above-window"
r_mid = 6.3            # 6.3 > 6.0
k = 4.0
alpha = 0.1
expect_error = "window"
expect_codes = [8]

[[case]]
id = "k4a0.1-rmid-6.00-upper-edge-code0"
r_mid = 6.0            # = 216/36, upper edge, inside
k = 4.0
alpha = 0.1
# code* = (216/6 - 36)/0.9 = 0/0.9 = 0
# R(0) = 6*36/43.2 = 216/43.2 = 5.0 (to float rounding); if a hair below 5, code 1 is tried:
# 6*36.9/43.2 = 5.125, farther -> keep 0
expect_code = 0
expect_rt = 5.0

[[case]]
id = "k4a0.1-rmid-4.32-lower-edge-code15-target-4.95"
r_mid = 4.32
k = 4.0
alpha = 0.1
target = 4.95
# window lo = 4.95*43.2/49.5 = 213.84/49.5 = 4.32 -> lower edge, inside
# code* = (213.84/4.32 - 36)/0.9 = (49.5 - 36)/0.9 = 15
# R(15) = 4.32*49.5/43.2 = 4.95 (to float rounding); a hair above -> try 14: 4.32*48.6/43.2 = 4.86, farther
expect_code = 15
expect_rt = 4.95

[[case]]
id = "k4a0.1-rmid-4.37-code15"
r_mid = 4.37
k = 4.0
alpha = 0.1
# code* = (216/4.37 - 36)/0.9 = (49.428 - 36)/0.9 = 13.428/0.9 = 14.920 -> 15
# R(15) = 4.37*49.5/43.2 = 216.315/43.2 = 5.007292 > 5 -> try 14: 4.37*48.6/43.2 = 212.382/43.2 = 4.91625
# |+0.00729| < |-0.08375| -> keep 15
expect_code = 15
expect_rt = 5.007292
expect_codes = [8, 15, 14]

[[case]]
id = "k4a0.1-rmid-5.50"
r_mid = 5.5
k = 4.0
alpha = 0.1
# code* = (216/5.5 - 36)/0.9 = (39.2727 - 36)/0.9 = 3.2727/0.9 = 3.636 -> 4
# R(4) = 5.5*39.6/43.2 = 217.8/43.2 = 5.041667 > 5 -> try 3: 5.5*38.7/43.2 = 212.85/43.2 = 4.927083
# |+0.041667| < |-0.072917| -> keep 4
expect_code = 4
expect_rt = 5.041667
expect_codes = [8, 4, 3]

[[case]]
id = "k4a0.1-rmid-5.00-mid"
r_mid = 5.0
k = 4.0
alpha = 0.1
# code* = (216/5 - 36)/0.9 = 7.2/0.9 = 8; R(8) = R_mid = 5.0, on target
expect_code = 8
expect_rt = 5.0
expect_codes = [8]

# ---- plant deviates from the model: refinement moves the code -----------------------------

[[case]]
id = "refine-up-silicon-k12-vs-netlist-k4"
r_mid = 4.4
k = 4.0                # netlist
alpha = 0.0
plant_k = 12.0         # silicon: more parasitic units
# window (k = 4): [5*44/51, 5*44/36] = [4.3137, 6.1111], 4.4 inside
# code* = 5*44/4.4 - 36 = 50 - 36 = 14
# plant R(c) = 4.4*(44 + c)/52: R(14) = 4.4*58/52 = 255.2/52 = 4.907692 < 5
# -> try 15: 4.4*59/52 = 259.6/52 = 4.992308; |-0.007692| < |-0.092308| -> move to 15
expect_code = 15
expect_rt = 4.992308
expect_codes = [8, 14, 15]

[[case]]
id = "refine-down-bit1-cap-3-units-instead-of-2"
k = 0.0
alpha = 0.0
# measured = 0.12*(32 + code + bit1(code)): the weight-2 capacitor is 3 units.
# R(8) = 0.12*40 = 4.8; code* = 200/4.8 - 32 = 41.667 - 32 = 9.667 -> 10
# R(10) = 0.12*43 = 5.16 > 5 -> try 9: 0.12*41 = 4.92; |-0.08| < |+0.16| -> move to 9
# 4.92 is -1.6 % from 5.0, within 2.5 %
measured = [3.84, 3.96, 4.20, 4.32, 4.32, 4.44, 4.68, 4.80,
            4.80, 4.92, 5.16, 5.28, 5.28, 5.40, 5.64, 5.76]
expect_code = 9
expect_rt = 4.92
expect_codes = [8, 10, 9]

# ---- more than 2.5 % off after refinement --------------------------------------------------

[[case]]
id = "tolerance-leaky-switches-alpha0.9"
r_mid = 4.6
k = 0.0
alpha = 0.0            # netlist
plant_alpha = 0.9      # silicon: off switches leak, trim barely acts
# code* = 11 (as k0-rmid-4.60)
# plant R(c) = 4.6*(32 + 0.1c)/32.8: R(11) = 4.6*33.1/32.8 = 152.26/32.8 = 4.642073 < 5
# -> try 12: 4.6*33.2/32.8 = 152.72/32.8 = 4.656098, nearer -> keep 12
# |4.656098 - 5|/5 = 6.88 % > 2.5 %
expect_error = "tolerance"
expect_codes = [8, 11, 12]

[[case]]
id = "tolerance-code15-no-neighbour-above"
r_mid = 4.26
k = 0.0
alpha = 0.0
plant_alpha = 0.5
# code* = 15 (as k0-rmid-4.26)
# plant R(15) = 4.26*(32 + 7.5)/(32 + 4) = 168.27/36 = 4.674167 < 5 -> code 16 does not exist
# |4.674167 - 5|/5 = 6.5 % > 2.5 %
expect_error = "tolerance"
expect_codes = [8, 15]

[[case]]
id = "tolerance-code0-no-neighbour-below"
r_mid = 6.25
k = 0.0
alpha = 0.0
plant_alpha = 0.5
# code* = 0 (as k0-rmid-6.25)
# plant R(0) = 6.25*32/(32 + 4) = 200/36 = 5.5556 > 5 -> code -1 does not exist
# |5.5556 - 5|/5 = 11.1 % > 2.5 %
expect_error = "tolerance"
expect_codes = [8, 0]

# ---- measurement fails ------------------------------------------------------------------------

[[case]]
id = "measure-raises-at-mid"
r_mid = 5.0
k = 0.0
alpha = 0.0
fail = { code = 8, mode = "raise" }
expect_error = "measurement"
expect_codes = [8]

[[case]]
id = "measure-inf-at-mid"
r_mid = 5.0
k = 0.0
alpha = 0.0
fail = { code = 8, mode = "inf" }
expect_error = "measurement"
expect_codes = [8]

[[case]]
id = "measure-none-at-mid"
r_mid = 5.0
k = 0.0
alpha = 0.0
fail = { code = 8, mode = "none" }
expect_error = "measurement"
expect_codes = [8]

[[case]]
id = "measure-nan-at-solved-code"
r_mid = 4.6
k = 0.0
alpha = 0.0
fail = { code = 11, mode = "nan" }     # code* = 11 (as k0-rmid-4.60)
expect_error = "measurement"
expect_codes = [8, 11]

[[case]]
id = "measure-negative-at-solved-code"
r_mid = 4.6
k = 0.0
alpha = 0.0
fail = { code = 11, mode = "negative" }
expect_error = "measurement"
expect_codes = [8, 11]

[[case]]
id = "measure-zero-at-neighbour"
r_mid = 4.6
k = 0.0
alpha = 0.0
fail = { code = 12, mode = "zero" }    # R(11) = 4.945 < 5 -> neighbour 12 is measured
expect_error = "measurement"
expect_codes = [8, 11, 12]
