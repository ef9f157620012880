# A plausible part far above the window: R_mid = 6.3 kOhm. Expected: exit 1, OutOfWindow, codes asked 8, no code.
# 6.3 > 6.126027 (the window's upper edge for k = 3.175, alpha = 0.0098): no code reaches 5 kOhm;
# 6.3 lies inside the plausible 0.1667 to 150 kOhm, so it is a rejected part, not a file error.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "far-high"
measured = { 8 = 6.3 }
