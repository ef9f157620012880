# device_voltage, attempt 2: more standby current (not kept)

Row: device_voltage (stress.v_max_v, at most 3.3 V), case iref0 (review R26); notes/failures.md F26.

Edit (a copy of the tree): RSB's standby raised up to 12 uA (25 % of IREF).

Runs: `signoff sim signoff/jortia.toml stress` at the fast corners (a helper's): from ~12 uA the
servo holds with IREF absent and fast_hot passes, but MA and MB read 3.24 V at fast_cold (over the
3.23 V kept), and the idle power rises 25 %.

Result: missed at fast_cold; the power cost is a quarter of the part's. Not kept.
