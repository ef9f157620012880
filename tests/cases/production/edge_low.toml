# A part just inside the window's lower edge (4.291279 kOhm for k = 2.034, alpha = 0.0102):
# R_mid = 4.2913 (5e-6 relative inside). Only the codes the procedure asks for are measured.
# code* = (209.762/4.2913 - 34.034)/0.9898 = (48.88076 - 34.034)/0.9898 = 14.9998 -> 15
# R(15) = 4.2913*48.881/41.9524 = 5.000025 > 5 -> try 14: 4.2913*47.8912/41.9524 = 4.898778
# |+0.000025| < |-0.101222| -> keep 15.
# Expected: exit 0, code 15 at 5.000025 kOhm, codes asked 8, 15, 14.
part = "edge-low"
measured = { 8 = 4.2913, 15 = 5.000025, 14 = 4.898778 }
