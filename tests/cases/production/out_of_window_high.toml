# R_mid = 6.1261 > 6.126027, the window's upper edge (k = 3.175, alpha = 0.0098), 1.2e-5 relative
# outside: code* = (215.483/6.1261 - 35.175)/0.9902 = -0.0004 would round to 0, but the window
# rejects the part first (no clamp). Chosen as the 4-decimal value just above the edge (the
# earlier 6.144 is 0.3 % outside and was outside the k = 2.633 window too), paired with
# edge_high's 6.1260. All 16 codes (a list holds codes 0..15; its 9-value list before R21 is now
# short_list_9): measured(c) = 6.1261*units(c)/43.0966, to 5 decimals.
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "window-high"
measured = [5.00006, 5.14081, 5.28157, 5.42232, 5.56308, 5.70383, 5.84459, 5.98534,
            6.1261, 6.26686, 6.40761, 6.54837, 6.68912, 6.82988, 6.97063, 7.11139]
