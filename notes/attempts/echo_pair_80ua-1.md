# echo_pair_80ua, attempt 1: the PI servo (kept)

Row: echo_pair_80ua (echo.echo80_err_pct at slow_cold, at most 2 %); notes F12 and F14.

Edit (kept, issue 6): the servo became a PI network (RP = 100 kOhm in series with C_INT, 1:3.6
output mirrors, sense low-pass 250 kOhm / 0.4 pF), which shortens VS2's recovery after a pulse from
~5 us to ~1 us.

Runs: `signoff run signoff/jortia.toml` (core extracted) at 1f28d25: echo80_err_pct 11 % before,
8.32 % after; echo40_err_pct 0.63 %. The second 80 uA echo starts with VS2 still 0.34 V low
(`vs2_pre80_v`), and M2 keeps 0.09 V at its peak (`m2_vsd_min80_v`).

Result: missed. 100 ns is far inside the servo's ~1 us recovery; a faster servo would cut into the
CF band (cf_band).
