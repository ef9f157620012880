# A nominal part: the extracted core's model at tt, 27 C, 3.3 V (R_mid = Z_T(code 8) = 5.0378 kOhm,
# trim/constants.py), every code measured. Model k = 2.034, alpha = 0.0102 (file gives none):
#   units(c) = 34.034 + 0.9898c, units(8) = 41.9524; window = [209.762/48.881, 209.762/34.034]
#   = [4.291279, 6.163307] kOhm; code* = (209.762/R_mid - 34.034)/0.9898.
# measured(c) = 5.0378*units(c)/41.9524, to 5 decimals.
# code* = (209.762/5.0378 - 34.034)/0.9898 = (41.63762 - 34.034)/0.9898 = 7.682 -> 8
# R(8) = R_mid = 5.0378 > 5 -> try 7: 4.91894; |-0.08106| > |+0.0378| -> keep 8 (+0.76 %).
# Expected: exit 0, code 8 at 5.0378 kOhm, codes asked 8, 7.
part = "nominal-tt"
measured = [4.08693, 4.20579, 4.32465, 4.44351, 4.56236, 4.68122, 4.80008, 4.91894,
            5.0378, 5.15666, 5.27552, 5.39438, 5.51324, 5.63209, 5.75095, 5.86981]
