# One value in Ohm (code 0) among the nominal part's kOhm values. Expected: exit 2, no code.
# The procedure never asks for code 0 (it asks 8, 7, 6), but a file with a value in Ohm is not
# trusted for the others: every value in the file must lie in the plausible 0.1667 to 150 kOhm.
part = "nominal-tt-one-ohm"
measured = { 8 = 5.1529, 7 = 5.03451, 6 = 4.91611, 0 = 4205.74 }
