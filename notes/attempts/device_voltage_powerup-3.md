# device_voltage_powerup, attempt 3: cascodes in the servo's branches (not kept)

Row: device_voltage_powerup (at most 1 us); the edit of notes/attempts/device_voltage-3.md (PMOS
cascodes under PAO, PHO2 and MSU, MBF's drain on a diode), on a copy of the tree.

Runs: a helper's `signoff sim ... stress` at the fast corners: MSU, between two off devices, stays at
3.37 V at fast_cold while IREF is absent, so the ramps keep a device above 3.3 V until IREF arrives.

Result: missed. Not kept.
