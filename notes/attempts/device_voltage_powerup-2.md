# device_voltage_powerup, attempt 2: more standby current (not kept)

Row: device_voltage_powerup (at most 1 us); the edit of notes/attempts/device_voltage-2.md (standby
up to 12 uA, 25 % of IREF), on a copy of the tree.

Runs: a helper's `signoff sim ... stress` at the fast corners: the servo holds before IREF arrives and
fast_hot's ramps stay within, but MA and MB reach 3.24 V at fast_cold and the idle power rises 25 %.

Result: not kept (device_voltage missed at fast_cold, the power's cost).
