# alpha outside [0, 1): the model cannot be used. Expected: exit 2, no code.
alpha = 1.2
measured = { 8 = 5.0918, 7 = 4.97332 }
