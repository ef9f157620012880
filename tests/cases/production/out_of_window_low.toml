# R_mid = 4.3072 < 4.307248, the window's lower edge (k = 3.175, alpha = 0.0098), 1.1e-5 relative
# outside: code* = (215.483/4.3072 - 35.175)/0.9902 = 15.0006 would round to 15, but the window
# rejects the part first (no clamp). Chosen as the 4-decimal value just below the edge (the
# earlier 4.2996 is 0.18 % outside and was outside the k = 2.633 window too), paired with
# edge_low's 4.3073.
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "window-low"
measured = { 8 = 4.3072, 15 = 5.0, 14 = 4.9 }
