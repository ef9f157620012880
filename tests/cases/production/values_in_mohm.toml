# The nominal part's values in MOhm, not kOhm (a factor 1000 low). Expected: exit 2, no code.
# 0.0051529 lies below the plausible 0.1667 to 150 kOhm: a unit mistake, not a part out of the window.
part = "nominal-tt-mohm"
measured = [0.00420574, 0.00432414, 0.00444253, 0.00456093, 0.00467932, 0.00479772, 0.00491611, 0.00503451,
            0.0051529, 0.00527129, 0.00538969, 0.00550808, 0.00562648, 0.00574487, 0.00586327, 0.00598166]
