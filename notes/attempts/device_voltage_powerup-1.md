# device_voltage_powerup, attempt 1: a standby current into the reference diodes (kept)

Row: device_voltage_powerup (stress.powerup_over_us, at most 1 us, every corner); notes/failures.md
F26. In the power bench's two ramps IREF arrives 20 us after VDD: those 20 us are the IREF-absent
state of device_voltage's case iref0, so this row's attempts are that row's
(notes/attempts/device_voltage-1.md to -4.md), judged here on time above 3.3 V.

Edit (kept): RSB, ~1 uA standby from VDD into the reference diodes (device_voltage-1.md).

Runs: a helper's `signoff sim ... stress` at the fast corners: ~110 us above 3.3 V at fast_cold and
fast_hot (MBF, PHO2, PAO, MSU while the servo is parked at 0). The whole run at b68267d: 109.5 us at
fast_hot, 111.3 us at fast_cold, 3.1 us at tt, 0 at the slow corners.

Result: missed.
