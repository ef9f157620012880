# A misspelt key (alpah): the command does not guess. Expected: exit 2, no code.
alpah = 0.0102
measured = { 8 = 5.0378, 7 = 4.91894 }
