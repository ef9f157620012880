# The nominal part's values in Ohm, not kOhm (a factor 1000 high). Expected: exit 2, no code.
# 5152.9 lies above the plausible 0.1667 to 150 kOhm: a unit mistake, not a part out of the window.
part = "nominal-tt-ohm"
measured = [4205.74, 4324.14, 4442.53, 4560.93, 4679.32, 4797.72, 4916.11, 5034.51,
            5152.9, 5271.29, 5389.69, 5508.08, 5626.48, 5744.87, 5863.27, 5981.66]
