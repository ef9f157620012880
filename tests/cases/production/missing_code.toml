# The tester measured codes 8 and 12 only. R_mid = 4.6:
# code* = (209.762/4.6 - 34.034)/0.9898 = 11.686 -> 12
# R(12) = 4.6*45.9116/41.9524 = 5.034119 > 5 -> the procedure asks for 11, which the file lacks.
# Expected: exit 1, MeasurementFailed at code 11, codes measured 8, 12, no code.
part = "missing-11"
measured = { 8 = 4.6, 12 = 5.034119 }
