# linearity_hot, attempt 1: VS2's set point up through the servo's replica

Row: linearity_hot (pulse.lin_err_pct at slow_hot, at most 2 %). Baseline 4.92 % (whole run at
1f28d25); notes/failures.md F13.

Edit (circuits/tia_servo.sp, on a copy of the tree at 09302b3; not kept):

    XMF   VSS  VBPC VREF VREF sg13_hv_pmos w=40u l=0.6u ng=4   ->   w=10u l=0.6u ng=1

MF runs in weak inversion at ~1.5 uA: a quarter of the width raises VREF, and with it VS2, by
n*U_T*ln 4, ~0.09 V at slow_hot and less when cold.

Runs: layout/draw.py for the three drawn cells in the copy, then `signoff sim signoff/jortia.toml
BENCH --corner C --samples 0` (the core extracted):

| bench, corner | figure | baseline | attempt |
|---|---|---|---|
| pulse, slow_hot | lin_err_pct | 4.92 | 2.56 |
| pulse, slow_hot | m2_vsd_min_v | 0.137 | 0.193 |
| ac, fast_cold | cf_low_mhz (row cf_band, at most 2) | 1.73 | 1.94 |
| echo, slow_cold | echo80_err_pct / echo40_err_pct | 8.32 / 0.63 | 5.39 / 1.51 |
| ambient, slow_cold | amb_err_pct | 0.014 | 0.039 |

Result: the row is still missed (2.56 %), and M5C nearer its edge lowers r_out at VS2, so cf_band's
margin at fast_cold falls from 13 % to 3 %.
