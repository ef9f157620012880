# R_mid = 6.144 > 6.143649, the window's upper edge (k = 2.633, alpha = 0.0098): code* = -0.0020
# would round to 0, but the window rejects the part first (no clamp).
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
part = "window-high"
measured = [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 6.144]
