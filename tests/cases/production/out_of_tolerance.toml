# Leaky off switches: the trim barely acts (silicon alpha 0.9 against the model's 0.0102).
# measured(c) = 4.6*(34.034 + 0.1c)/34.834, to 5 decimals.
# code* = (209.762/4.6 - 34.034)/0.9898 = (45.60043 - 34.034)/0.9898 = 11.686 -> 12
# R(12) = 4.65282 < 5 -> try 13: 4.66603, nearer -> keep 13; |4.66603 - 5|/5 = 6.68 % > 2.5 %.
# Expected: exit 1, OutOfTolerance, codes asked 8, 12, 13, no code.
part = "leaky-switches"
measured = [4.49436, 4.50756, 4.52077, 4.53397, 4.54718, 4.56038, 4.57359, 4.58679,
            4.6, 4.61321, 4.62641, 4.63962, 4.65282, 4.66603, 4.67923, 4.69244]
