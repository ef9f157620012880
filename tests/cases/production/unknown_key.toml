# A misspelt key (alpah): the command does not guess. Expected: exit 2, no code.
alpah = 0.0098
measured = { 8 = 5.1529, 7 = 5.03451 }
