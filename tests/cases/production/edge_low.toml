# A part just inside the window's lower edge (4.307248 kOhm for k = 3.175, alpha = 0.0098):
# R_mid = 4.3073 (1.2e-5 relative inside). Chosen as the 4-decimal value just above the edge
# (the earlier 4.2997 now lies outside the window), paired with out_of_window_low's 4.3072.
# Only the codes the procedure asks for are measured.
# code* = (215.483/4.3073 - 35.175)/0.9902 = (50.0274 - 35.175)/0.9902 = 14.9994 -> 15
# R(15) = 4.3073*50.028/43.0966 = 5.000060 > 5 -> try 14: 4.3073*49.0378/43.0966 = 4.901095
# |+0.000060| < |-0.098905| -> keep 15.
# Expected: exit 0, code 15 at 5.000060 kOhm, codes asked 8, 15, 14.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "edge-low"
measured = { 8 = 4.3073, 15 = 5.00006, 14 = 4.901095 }
