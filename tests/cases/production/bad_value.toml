# A measurement that is not a number. Expected: exit 2, no code.
measured = { 8 = "5.1529 kOhm", 7 = 5.03451 }
