# The tester's measurement at code 8 gave no number (nan).
# Expected: exit 1, MeasurementFailed at code 8, no steps, no code.
part = "no-signal"
measured = { 8 = nan, 7 = 4.9 }
