# echo_pair_80ua, attempt 2: VS2 higher at rest through MPC

Row: echo_pair_80ua (echo.echo80_err_pct at slow_cold, at most 2 %). Baseline 8.32 %; notes F12.

The same edit as linearity_hot's attempt 2 (notes/attempts/linearity_hot-2.md): MPC 4.3 -> 6.5 um
in tia_bias, on a copy of the tree at 09302b3, not kept. `signoff sim signoff/jortia.toml echo
--corner slow_cold --samples 0` (core extracted): echo80_err_pct 2.74 %, m2_vsd_min80_v 0.175 V
(0.092 before), VS2 still 0.34 V low at the second echo; echo40_err_pct 0.74 %. The ac bench at
fast_cold: cf_low_mhz 2.60 (row cf_band, at most 2).

Result: still missed (2.74 %), and cf_band fails.
