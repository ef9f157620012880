# Leaky off switches: the trim barely acts (silicon alpha 0.9 against the model's 0.0098).
# measured(c) = 4.6*(34.633 + 0.1c)/35.433, to 5 decimals.
# code* = (212.773/4.6 - 34.633)/0.9902 = (46.255 - 34.633)/0.9902 = 11.737 -> 12
# R(12) = 4.65193 < 5 -> try 13: 4.66491, nearer -> keep 13; |4.66491 - 5|/5 = 6.70 % > 2.5 %.
# Expected: exit 1, OutOfTolerance, codes asked 8, 12, 13, no code.
part = "leaky-switches"
measured = [4.49614, 4.50912, 4.52211, 4.53509, 4.54807, 4.56105, 4.57404, 4.58702,
            4.6, 4.61298, 4.62596, 4.63895, 4.65193, 4.66491, 4.67789, 4.69088]
