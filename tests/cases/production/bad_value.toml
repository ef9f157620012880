# A measurement that is not a number. Expected: exit 2, no code.
measured = { 8 = "5.0918 kOhm", 7 = 4.97332 }
