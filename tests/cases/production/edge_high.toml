# A part just inside the window's upper edge (6.126027 kOhm for k = 3.175, alpha = 0.0098):
# R_mid = 6.1260 (4.4e-6 relative inside). Chosen as the 4-decimal value just below the edge
# (the earlier 6.1433 now lies outside the window), paired with out_of_window_high's 6.1261.
# code* = (215.483/6.126 - 35.175)/0.9902 = (35.17516 - 35.175)/0.9902 = 0.0002 -> 0
# R(0) = 6.126*35.175/43.0966 = 4.999978 < 5 -> try 1: 6.126*36.1652/43.0966 = 5.140731
# |-0.000022| < |+0.140731| -> keep 0.
# Expected: exit 0, code 0 at 4.999978 kOhm, codes asked 8, 0, 1.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "edge-high"
measured = { 8 = 6.126, 0 = 4.999978, 1 = 5.140731 }
