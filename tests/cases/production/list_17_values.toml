# A list of 17 values: the nominal part with code 8's value written twice. Expected: exit 2, no code.
# A list holds exactly 16 values (codes 0..15); the codes past the repeat would be shifted by one.
part = "line-doubled"
measured = [4.20574, 4.32414, 4.44253, 4.56093, 4.67932, 4.79772, 4.91611, 5.03451,
            5.1529, 5.1529, 5.27129, 5.38969, 5.50808, 5.62648, 5.74487, 5.86327, 5.98166]
