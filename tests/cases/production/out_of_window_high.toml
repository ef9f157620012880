# R_mid = 6.1261 > 6.126027, the window's upper edge (k = 3.175, alpha = 0.0098), 1.2e-5 relative
# outside: code* = (215.483/6.1261 - 35.175)/0.9902 = -0.0004 would round to 0, but the window
# rejects the part first (no clamp). Chosen as the 4-decimal value just above the edge (the
# earlier 6.144 is 0.3 % outside and was outside the k = 2.633 window too), paired with
# edge_high's 6.1260.
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
part = "window-high"
measured = [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 6.1261]
