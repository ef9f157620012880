# device_voltage_powerup, attempt 4: a designed off state (not kept)

Row: device_voltage_powerup (at most 1 us); the edit of notes/attempts/device_voltage-4.md
(notes/attempts/device_voltage-4-off_state.patch against 586edd4).

Runs: a helper's `signoff sim ... stress` on the patched copy: 0.48 us at fast_hot, 2.31 us at
fast_cold (MDSL with VBK low, MPX, MXT and M2 in the 1 us ramp), the other corners within 1 us; psrr
at slow_cold 1.9 dB lower.

Result: missed at fast_cold. Not kept.
