# Not TOML: the table is not closed. Expected: exit 2, no code.
measured = { 8 = 5.04, 7 = 4.92
