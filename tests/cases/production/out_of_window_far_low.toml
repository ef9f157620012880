# A plausible part far below the window: R_mid = 3.9 kOhm. Expected: exit 1, OutOfWindow, codes asked 8, no code.
# 3.9 < 4.307248 (the window's lower edge for k = 3.175, alpha = 0.0098): no code reaches 5 kOhm;
# 3.9 lies inside the plausible 0.1667 to 150 kOhm, so it is a rejected part, not a file error.
# measured(c) = 3.9*units(c)/43.0966, to 5 decimals.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "far-low"
measured = [3.18314, 3.27275, 3.36235, 3.45196, 3.54157, 3.63118, 3.72078, 3.81039,
            3.9, 3.98961, 4.07922, 4.16882, 4.25843, 4.34804, 4.43765, 4.52725]
