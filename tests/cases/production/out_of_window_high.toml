# R_mid = 6.164 > 6.163307, the window's upper edge (k = 2.034, alpha = 0.0102): code* = -0.0039
# would round to 0, but the window rejects the part first (no clamp).
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
part = "window-high"
measured = [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7, 6.164]
