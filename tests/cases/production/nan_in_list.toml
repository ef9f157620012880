# A full list whose code 8 is nan: the tester measured code 8 and got no number. Expected: exit 1,
# MeasurementFailed at code 8, no steps, no code (as nan_at_mid: code 8 is present, its reading failed;
# nan is the tester's mark of a failed measurement, not a unit mistake, so the part is rejected).
part = "no-signal-list"
measured = [4.20574, 4.32414, 4.44253, 4.56093, 4.67932, 4.79772, 4.91611, 5.03451,
            nan, 5.27129, 5.38969, 5.50808, 5.62648, 5.74487, 5.86327, 5.98166]
