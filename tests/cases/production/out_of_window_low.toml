# R_mid = 4.2996 < 4.299661, the window's lower edge (k = 2.633, alpha = 0.0098): code* = 15.0007
# would round to 15, but the window rejects the part first (no clamp).
# Expected: exit 1, OutOfWindow, codes asked 8, no code.
part = "window-low"
measured = { 8 = 4.2996, 15 = 5.0, 14 = 4.9 }
