# alpha outside [0, 1): the model cannot be used. Expected: exit 2, no code.
alpha = 1.2
measured = { 8 = 5.1529, 7 = 5.03451 }
