# The tester measured codes 8 and 12 only. R_mid = 4.6:
# code* = (215.483/4.6 - 35.175)/0.9902 = (46.84413 - 35.175)/0.9902 = 11.785 -> 12
# R(12) = 4.6*47.0574/43.0966 = 5.022764 > 5 -> the procedure asks for 11, which the file lacks.
# Expected: exit 1, MeasurementFailed at code 11, codes measured 8, 12, no code.
part = "missing-11"
measured = { 8 = 4.6, 12 = 5.022764 }
