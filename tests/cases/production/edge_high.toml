# A part just inside the window's upper edge (6.163307 kOhm for k = 2.034, alpha = 0.0102):
# R_mid = 6.163 (5e-5 relative inside).
# code* = (209.762/6.163 - 34.034)/0.9898 = (34.0357 - 34.034)/0.9898 = 0.0017 -> 0
# R(0) = 6.163*34.034/41.9524 = 4.999751 < 5 -> try 1: 6.163*35.0238/41.9524 = 5.145157
# |-0.000249| < |+0.145157| -> keep 0.
# Expected: exit 0, code 0 at 4.999751 kOhm, codes asked 8, 0, 1.
part = "edge-high"
measured = { 8 = 6.163, 0 = 4.999751, 1 = 5.145157 }
