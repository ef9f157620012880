# A table without code 8 (R_mid, the one measurement the procedure always needs). Expected: exit 2, no code.
# The file cannot trim any part: a file error, never a rejected part.
part = "no-mid"
measured = { 7 = 5.03451, 6 = 4.91611 }
