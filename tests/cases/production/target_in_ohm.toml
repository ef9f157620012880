# The target in Ohm (5000), the values in kOhm (the nominal part). Expected: exit 2, no code.
# 5000 lies above the plausible 0.1667 to 150 kOhm: a unit mistake, not a part out of the window.
part = "target-ohm"
target = 5000.0
measured = [4.20574, 4.32414, 4.44253, 4.56093, 4.67932, 4.79772, 4.91611, 5.03451,
            5.1529, 5.27129, 5.38969, 5.50808, 5.62648, 5.74487, 5.86327, 5.98166]
