# The tester measured codes 8 and 12 only. R_mid = 4.6:
# code* = (212.773/4.6 - 34.633)/0.9902 = 11.737 -> 12
# R(12) = 4.6*46.5154/42.5546 = 5.028148 > 5 -> the procedure asks for 11, which the file lacks.
# Expected: exit 1, MeasurementFailed at code 11, codes measured 8, 12, no code.
part = "missing-11"
measured = { 8 = 4.6, 12 = 5.028148 }
