# Leaky off switches: the trim barely acts (silicon alpha 0.9 against the model's 0.0098).
# measured(c) = 4.6*(35.175 + 0.1c)/35.975, to 5 decimals.
# code* = (215.483/4.6 - 35.175)/0.9902 = (46.84413 - 35.175)/0.9902 = 11.785 -> 12
# R(12) = 4.65115 < 5 -> try 13: 4.66393, nearer -> keep 13; |4.66393 - 5|/5 = 6.72 % > 2.5 %.
# Expected: exit 1, OutOfTolerance, codes asked 8, 12, 13, no code.
part = "leaky-switches"
measured = [4.49771, 4.51049, 4.52328, 4.53607, 4.54885, 4.56164, 4.57443, 4.58721,
            4.6, 4.61279, 4.62557, 4.63836, 4.65115, 4.66393, 4.67672, 4.68951]
