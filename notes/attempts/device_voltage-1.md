# device_voltage, attempt 1: a standby current into the reference diodes (kept)

Row: device_voltage (stress.v_max_v, at most 3.3 V, every corner), its case iref0 (review R26: IREF
absent, the operating point with IREF = 0 and 200 us after IREF falls); notes/failures.md F26.

Edit (kept): RSB, a 2 MOhm rppd (w 0.5 um, l 4000 um) from VDD into IREF's node in tia_bias: ~1 uA
standby into the reference diodes (0.70-1.45 uA over the corners; 0.83 uA more reference with IREF
present at tt, power 12.42 -> 12.62 mW).

Runs: `signoff sim signoff/jortia.toml stress --corner C --samples 0` (a helper's, fast corners):
before, 3.59-3.60 V at fast_hot (MCP's gate-bulk 3.55 V, MCT2 3.49 V, M7 3.47 V, MN1C-MN3C 3.35-3.37
V). After, the bias block's own devices within (MN1C-MN3C 2.70 V, MCP 3.21 V at fast_hot), but 3.60
V at fast_cold and fast_hot: the servo parks its integrator at 0 and MBF, PAO, PHO2 and MSU each
carry the supply. The whole run at b68267d (with the keeper's CGK) gives the same 3.60 V.

Result: missed (3.60 V with IREF absent at the fast corners; 3.17 V with IREF present).
