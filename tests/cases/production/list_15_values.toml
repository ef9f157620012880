# A list of 15 values: code 0's line lost, so every value sits one code low. Expected: exit 2, no code.
# The part follows the model (k = 3.175, alpha = 0.0098) with R_mid = 4.945 kOhm: measured(c) =
# 4.945*units(c)/43.0966, to 5 decimals, one value a line, and the first line (code 0, 4.03606) lost.
# Read as codes 0..14, code 8 would be 5.05862 (the part's code 9): code* = 7.496 -> 7 at 4.945
# (the part's code 8, -1.1 %), while the part's code 7 is 4.83138 kOhm (-3.37 %, outside 2.5 %).
# A list holds exactly 16 values (codes 0..15); 15 is a file error, not a shifted part.
# The file names the trim model's constants it was computed for (the defaults move with the
# circuit: trim/constants.py), so that the case keeps its place at the window's edge.
k = 3.175
alpha = 0.0098
part = "line-lost"
measured = [
    4.14968,
    4.26329,
    4.37691,
    4.49053,
    4.60415,
    4.71776,
    4.83138,
    4.945,
    5.05862,
    5.17224,
    5.28585,
    5.39947,
    5.51309,
    5.62671,
    5.74032,
]
