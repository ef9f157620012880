# A part just inside the window's upper edge (6.143649 kOhm for k = 2.633, alpha = 0.0098):
# R_mid = 6.1433 (5.7e-5 relative inside).
# code* = (212.773/6.1433 - 34.633)/0.9902 = (34.63497 - 34.633)/0.9902 = 0.0020 -> 0
# R(0) = 6.1433*34.633/42.5546 = 4.999716 < 5 -> try 1: 6.1433*35.6232/42.5546 = 5.142664
# |-0.000284| < |+0.142664| -> keep 0.
# Expected: exit 0, code 0 at 4.999716 kOhm, codes asked 8, 0, 1.
part = "edge-high"
measured = { 8 = 6.1433, 0 = 4.999716, 1 = 5.142664 }
