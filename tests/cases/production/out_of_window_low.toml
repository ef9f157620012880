# R_mid = 4.2912 < 4.291279, the window's lower edge (k = 2.034, alpha = 0.0102): code* = 15.0009
# would round to 15, but the window rejects the part first (no clamp).
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
part = "window-low"
measured = { 8 = 4.2912, 15 = 5.0, 14 = 4.9 }
