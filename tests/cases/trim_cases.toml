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

# ---- the extracted array: k = 2.034, alpha = 0.0102 (trim/constants.py at 1f28d25) -------------
# These cases give k and alpha themselves and read nothing from trim/constants.py (now k = 3.175,
# alpha = 0.0098, whose cases are in tests/cases/production/): the figures below are those of the
# extracted array and the signoff run at 1f28d25 that they name.
# units(c) = 34.034 + 0.9898c, units(8) = 34.034 + 7.9184 = 41.9524, units(15) = 48.881.
#   s0 = 34.034/41.9524 = 0.811253, s15 = 48.881/41.9524 = 1.165154;
#   window = [5*41.9524/48.881, 5*41.9524/34.034] = [209.762/48.881, 209.762/34.034] = [4.291279, 6.163307].
#   code* = (209.762/r_mid - 34.034)/0.9898.
# R_mid values 5.0378, 5.5368, 4.5251, 5.0816 are the tt, slow_hot, fast_cold and tt sample 14
# R_mid of the trim bench (signoff run signoff/jortia.toml at 1f28d25), here on the model plant.

[[case]]
id = "ext-rmid-4.2912-below-window"
r_mid = 4.2912         # 4.2912 < 4.291279 (code* = 15.0009 would round to 15: no clamp)
k = 2.034
alpha = 0.0102
expect_error = "window"
expect_codes = [8]

[[case]]
id = "ext-rmid-4.2913-lower-edge-code15"
r_mid = 4.2913         # 4.2913 >= 4.291279, inside by 5e-6
k = 2.034
alpha = 0.0102
# code* = (209.762/4.2913 - 34.034)/0.9898 = (48.88076 - 34.034)/0.9898 = 14.9998 -> 15
# R(15) = 4.2913*48.881/41.9524 = 5.000025 > 5 -> try 14: 4.2913*47.8912/41.9524 = 4.898778
# |+0.000025| < |-0.101222| -> keep 15
expect_code = 15
expect_rt = 5.000025
expect_codes = [8, 15, 14]

[[case]]
id = "ext-rmid-6.163-upper-edge-code0"
r_mid = 6.163          # 6.163 <= 6.163307, inside by 5e-5
k = 2.034
alpha = 0.0102
# code* = (209.762/6.163 - 34.034)/0.9898 = (34.0357 - 34.034)/0.9898 = 0.0017 -> 0
# R(0) = 6.163*34.034/41.9524 = 4.999751 < 5 -> try 1: 6.163*35.0238/41.9524 = 5.145157
# |-0.000249| < |+0.145157| -> keep 0
expect_code = 0
expect_rt = 4.999751
expect_codes = [8, 0, 1]

[[case]]
id = "ext-rmid-6.164-above-window"
r_mid = 6.164          # 6.164 > 6.163307 (code* = -0.0039 would round to 0: no clamp)
k = 2.034
alpha = 0.0102
expect_error = "window"
expect_codes = [8]

[[case]]
id = "ext-rmid-4.19524-lower-edge-exact-target-4.8881"
r_mid = 4.19524
k = 2.034
alpha = 0.0102
target = 4.8881
# window lo = 4.8881*41.9524/48.881 = 4.19524 -> r_mid on the lower edge, inside
# code* = (4.8881*41.9524/4.19524 - 34.034)/0.9898 = (48.881 - 34.034)/0.9898 = 14.847/0.9898 = 15
# R(15) = 4.19524*48.881/41.9524 = 4.8881 (to float rounding); a hair above -> try 14:
# 4.19524*47.8912/41.9524 = 4.78912, farther -> keep 15
expect_code = 15
expect_rt = 4.8881

[[case]]
id = "ext-rmid-4.19524-upper-edge-exact-target-3.4034"
r_mid = 4.19524
k = 2.034
alpha = 0.0102
target = 3.4034
# window hi = 3.4034*41.9524/34.034 = 4.19524 -> r_mid on the upper edge, inside
# code* = (3.4034*41.9524/4.19524 - 34.034)/0.9898 = (34.034 - 34.034)/0.9898 = 0
# R(0) = 4.19524*34.034/41.9524 = 3.4034 (to float rounding); a hair below -> try 1:
# 4.19524*35.0238/41.9524 = 3.50238, farther -> keep 0
expect_code = 0
expect_rt = 3.4034

[[case]]
id = "ext-rmid-5.0378-tt-code8"
r_mid = 5.0378
k = 2.034
alpha = 0.0102
# code* = (209.762/5.0378 - 34.034)/0.9898 = (41.63762 - 34.034)/0.9898 = 7.682 -> 8
# R(8) = R_mid = 5.0378 > 5 -> try 7: 5.0378*40.9626/41.9524 = 4.918941
# |+0.0378| < |-0.081059| -> keep 8
expect_code = 8
expect_rt = 5.0378
expect_codes = [8, 7]

[[case]]
id = "ext-rmid-5.5368-slow-hot-code4"
r_mid = 5.5368
k = 2.034
alpha = 0.0102
# code* = (209.762/5.5368 - 34.034)/0.9898 = (37.88507 - 34.034)/0.9898 = 3.891 -> 4
# R(4) = 5.5368*37.9932/41.9524 = 5.014272 > 5 -> try 3: 5.5368*37.0034/41.9524 = 4.883640
# |+0.014272| < |-0.11636| -> keep 4
expect_code = 4
expect_rt = 5.014272
expect_codes = [8, 4, 3]

[[case]]
id = "ext-rmid-4.5251-fast-cold-code12"
r_mid = 4.5251
k = 2.034
alpha = 0.0102
# code* = (209.762/4.5251 - 34.034)/0.9898 = (46.35522 - 34.034)/0.9898 = 12.448 -> 12
# R(12) = 4.5251*45.9116/41.9524 = 4.952150 < 5 -> try 13: 4.5251*46.9014/41.9524 = 5.058913
# |-0.04785| < |+0.058913| -> keep 12
# (the bench's transistors chose 13 there: their step from 12 to 13 is smaller than the model's)
expect_code = 12
expect_rt = 4.952150
expect_codes = [8, 12, 13]

[[case]]
id = "ext-rmid-5.0816-neighbour-is-mid-code7"
r_mid = 5.0816
k = 2.034
alpha = 0.0102
# code* = (209.762/5.0816 - 34.034)/0.9898 = (41.27873 - 34.034)/0.9898 = 7.319 -> 7
# R(7) = 5.0816*40.9626/41.9524 = 4.961708 < 5 -> the neighbour is 8, already measured: R_mid 5.0816
# |-0.038292| < |+0.0816| -> keep 7
expect_code = 7
expect_rt = 4.961708
expect_codes = [8, 7]

[[case]]
id = "ext-rmid-4.60-code12"
r_mid = 4.6
k = 2.034
alpha = 0.0102
# code* = (209.762/4.6 - 34.034)/0.9898 = (45.60043 - 34.034)/0.9898 = 11.686 -> 12
# R(12) = 4.6*45.9116/41.9524 = 5.034119 > 5 -> try 11: 4.6*44.9218/41.9524 = 4.925589
# |+0.034119| < |-0.074411| -> keep 12
expect_code = 12
expect_rt = 5.034119
expect_codes = [8, 12, 11]

# Plants off the netlist by the extraction's spread of k and alpha: the schematic core gave
# k = 1.402, alpha = 0.0113 (trim/constants.py before the core was drawn), the extracted 2.034,
# 0.0102 (notes F15): dk = 0.632, dalpha = 0.0011, taken to both sides of the extracted values.

[[case]]
id = "ext-plant-k1.402-a0.0113-refine-down"
r_mid = 4.33
k = 2.034              # netlist (extracted)
alpha = 0.0102
plant_k = 1.402        # silicon at the schematic's k and alpha
plant_alpha = 0.0113
# code* = (209.762/4.33 - 34.034)/0.9898 = (48.44388 - 34.034)/0.9898 = 14.558 -> 15
# plant units(c) = 33.402 + 0.9887c, units(8) = 41.3116:
# R(15) = 4.33*48.2325/41.3116 = 5.055402 > 5 -> try 14: 4.33*47.2438/41.3116 = 4.951773
# |-0.048227| < |+0.055402| -> move to 14
expect_code = 14
expect_rt = 4.951773
expect_codes = [8, 15, 14]

[[case]]
id = "ext-plant-k2.666-a0.0091-refine-up"
r_mid = 4.34
k = 2.034
alpha = 0.0102
plant_k = 2.666        # k + 0.632, alpha - 0.0011
plant_alpha = 0.0091
# code* = (209.762/4.34 - 34.034)/0.9898 = (48.33226 - 34.034)/0.9898 = 14.446 -> 14
# plant units(c) = 34.666 + 0.9909c, units(8) = 42.5932:
# R(14) = 4.34*48.5386/42.5932 = 4.945802 < 5 -> try 15: 4.34*49.5295/42.5932 = 5.046769
# |+0.046769| < |-0.054198| -> move to 15
expect_code = 15
expect_rt = 5.046769
expect_codes = [8, 14, 15]

[[case]]
id = "ext-plant-k2.666-a0.0091-lower-edge"
r_mid = 4.2913         # inside the netlist's window by 5e-6 (ext-rmid-4.2913-lower-edge-code15)
k = 2.034
alpha = 0.0102
plant_k = 2.666
plant_alpha = 0.0091
# code* = 14.9998 -> 15
# R(15) = 4.2913*49.5295/42.5932 = 4.990138 < 5 -> code 16 does not exist; -0.20 %, within 2.5 %
expect_code = 15
expect_rt = 4.990138
expect_codes = [8, 15]

[[case]]
id = "ext-plant-k1.402-a0.0113-upper-edge"
r_mid = 6.163          # inside the netlist's window by 5e-5 (ext-rmid-6.163-upper-edge-code0)
k = 2.034
alpha = 0.0102
plant_k = 1.402
plant_alpha = 0.0113
# code* = 0.0017 -> 0
# R(0) = 6.163*33.402/41.3116 = 4.983020 < 5 -> try 1: 6.163*34.3907/41.3116 = 5.130517
# |-0.01698| < |+0.130517| -> keep 0; -0.34 %, within 2.5 %
expect_code = 0
expect_rt = 4.983020
expect_codes = [8, 0, 1]

[[case]]
id = "ext-tolerance-leaky-switches-alpha0.9"
r_mid = 4.6
k = 2.034
alpha = 0.0102
plant_alpha = 0.9      # silicon: off switches leak, trim barely acts
# code* = 11.686 -> 12 (as ext-rmid-4.60-code12)
# plant units(c) = 34.034 + 0.1c, units(8) = 34.834:
# R(12) = 4.6*35.234/34.834 = 4.652822 < 5 -> try 13: 4.6*35.334/34.834 = 4.666027, nearer -> keep 13
# |4.666027 - 5|/5 = 6.68 % > 2.5 %
expect_error = "tolerance"
expect_codes = [8, 12, 13]
