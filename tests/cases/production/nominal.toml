# A nominal part: the extracted core's model at tt, 27 C, 3.3 V (R_mid = Z_T(code 8) = 5.0918 kOhm,
# trim/constants.py), every code measured. Model k = 2.633, alpha = 0.0098 (file gives none):
#   units(c) = 34.633 + 0.9902c, units(8) = 42.5546; window = [212.773/49.486, 212.773/34.633]
#   = [4.299661, 6.143649] kOhm; code* = (212.773/R_mid - 34.633)/0.9902.
# measured(c) = 5.0918*units(c)/42.5546, to 5 decimals.
# code* = (212.773/5.0918 - 34.633)/0.9902 = (41.78738 - 34.633)/0.9902 = 7.225 -> 7
# R(7) = 4.97332 < 5 -> the neighbour is 8, already measured: R_mid 5.0918;
# |-0.02668| < |+0.0918| -> keep 7 (-0.53 %).
# Expected: exit 0, code 7 at 4.97332 kOhm, codes asked 8, 7.
part = "nominal-tt"
measured = [4.14395, 4.26243, 4.38092, 4.4994, 4.61788, 4.73636, 4.85484, 4.97332,
            5.0918, 5.21028, 5.32876, 5.44724, 5.56572, 5.6842, 5.80268, 5.92117]
