# device_voltage, attempt 3: cascodes in the servo's single-device branches (not kept)

Row: device_voltage (stress.v_max_v, at most 3.3 V), case iref0 (review R26); notes/failures.md F26.

Edit (a copy of the tree): PMOS cascodes (gate VBK, wells of their own) under PAO, PHO2 and MSU, and
MBF's drain on a PMOS diode with a bleed.

Runs: `signoff sim signoff/jortia.toml stress` at the fast corners (a helper's): MBF, PAO and PHO2
within; MSU 3.37 V at fast_cold (both devices of the branch off, the node between them set by
leakage); MB/MF and PBO (3.26 V) unchanged.

Result: missed. Not kept.
