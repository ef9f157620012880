# echo_pair_80ua, attempt 3: lower saturation voltages in the VS2 stack

Row: echo_pair_80ua (echo.echo80_err_pct at slow_cold, at most 2 %). Baseline 8.32 %; notes F12.

The same edit as linearity_hot's attempt 3 (notes/attempts/linearity_hot-3.md: M5 and M5C wider,
the bias mirrors scaled, MPC 6.5 um), on a copy of the tree at 09302b3, not kept. `signoff sim
signoff/jortia.toml echo --corner slow_cold --samples 0` (core extracted): echo80_err_pct 3.57 %,
m2_vsd_min80_v 0.152 V; echo40_err_pct 0.83 %. The same edit leaves pulse_response at 6.19 kOhm
(limit 6.25) and psrr at 31.4 dB (limit 30) at slow_cold.

Result: still missed. Under 2 % needs ~0.25 V more for M2 at 3.0 V and -40 C, or VS2 back within
100 ns, which the CF band's low edge forbids (A0*C2*Rbias1).
