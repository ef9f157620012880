# A nominal part: the extracted core's model at tt, 27 C, 3.3 V (R_mid = Z_T(code 8) = 5.1529 kOhm,
# trim/constants.py's docstring), every code measured. Model k = 3.175, alpha = 0.0098 (file gives none):
#   units(c) = 35.175 + 0.9902c, units(8) = 43.0966; window = [215.483/50.028, 215.483/35.175]
#   = [4.307248, 6.126027] kOhm; code* = (215.483/R_mid - 35.175)/0.9902.
# measured(c) = 5.1529*units(c)/43.0966, to 5 decimals.
# code* = (215.483/5.1529 - 35.175)/0.9902 = (41.81781 - 35.175)/0.9902 = 6.709 -> 7
# R(7) = 5.03451 > 5 -> try 6: 4.91611; |+0.03451| < |-0.08389| -> keep 7 (+0.69 %).
# Expected: exit 0, code 7 at 5.03451 kOhm, codes asked 8, 7, 6.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "nominal-tt"
measured = [4.20574, 4.32414, 4.44253, 4.56093, 4.67932, 4.79772, 4.91611, 5.03451,
            5.1529, 5.27129, 5.38969, 5.50808, 5.62648, 5.74487, 5.86327, 5.98166]
