# A measurement that is not a number. Expected: exit 2, no code.
measured = { 8 = "5.0378 kOhm", 7 = 4.91894 }
