# device_voltage, attempt 4: a designed off state (not kept)

Row: device_voltage (stress.v_max_v, at most 3.3 V), case iref0 (review R26); notes/failures.md F26.
The edit: notes/attempts/device_voltage-4-off_state.patch (against 586edd4).

Edit (a helper's): an absence detector IDLE in tia_bias (MN0's 1/20 compared with a rhigh
reference); VREF and VBPC tied to a standby diode level while IDLE is high; a floor under NI; MBF's
drain on a PMOS diode; a second tail for the servo's pair; bleeds into NC1 and NK; and IREF's removal
no faster than 1 ms (a datasheet rule).

Runs: `signoff sim signoff/jortia.toml stress|psrr|ac` on the patched copy: tt, slow_cold, slow_hot and
fast_hot within 3.23 V, 2.94 V (short devices) and 1 us at power-up; fast_cold 3.257 V (MB/MF near
the end of IREF's fall), 3.038 V on M2, 2.31 us at power-up. psrr at slow_cold 1.9 dB lower (32.50
dB), bandwidth 0.6 MHz and lf_peak_db 0.7 dB worse at slow_hot; operating points passed or failed
source stepping with small size changes.

Result: missed at fast_cold, at a cost in psrr and with fragile convergence. Not kept.
