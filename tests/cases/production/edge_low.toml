# A part just inside the window's lower edge (4.299661 kOhm for k = 2.633, alpha = 0.0098):
# R_mid = 4.2997 (9e-6 relative inside). Only the codes the procedure asks for are measured.
# code* = (212.773/4.2997 - 34.633)/0.9902 = (49.48555 - 34.633)/0.9902 = 14.9995 -> 15
# R(15) = 4.2997*49.486/42.5546 = 5.000046 > 5 -> try 14: 4.2997*48.4958/42.5546 = 4.899997
# |+0.000046| < |-0.100003| -> keep 15.
# Expected: exit 0, code 15 at 5.000046 kOhm, codes asked 8, 15, 14.
part = "edge-low"
measured = { 8 = 4.2997, 15 = 5.000046, 14 = 4.899997 }
