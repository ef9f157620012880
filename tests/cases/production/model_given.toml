# target, k and alpha given in the file (the k = 4, alpha = 0.1 family of tests/cases/trim_cases.toml,
# case k4a0.1-rmid-5.50): units(c) = 36 + 0.9c, units(8) = 43.2.
# code* = (216/5.5 - 36)/0.9 = 3.636 -> 4
# R(4) = 5.5*39.6/43.2 = 5.041667 > 5 -> try 3: 5.5*38.7/43.2 = 4.927083; keep 4.
# Expected: exit 0, code 4 at 5.041667 kOhm, codes asked 8, 4, 3.
target = 5.0
k = 4.0
alpha = 0.1
measured = { 8 = 5.5, 4 = 5.041667, 3 = 4.927083 }
