# linearity_hot, attempt 2: M5's share of the stack to VS2

Row: linearity_hot (pulse.lin_err_pct at slow_hot, at most 2 %). Baseline 4.92 %; notes F13.

Edit (circuits/tia_bias.sp, on a copy of the tree at 09302b3; not kept):

    XMPC  NPC NPC VDD VDD sg13_hv_pmos w=4.3u l=0.6u ng=1   ->   w=6.5u

A wider MPC lowers its Vsg: VBPC rises, M5 runs nearer its saturation edge, and VS2 rises by the
same amount.

Runs: as attempt 1 (copy, layout/draw.py, `signoff sim ... --samples 0`, core extracted):

| bench, corner | figure | baseline | attempt |
|---|---|---|---|
| pulse, slow_hot | lin_err_pct | 4.92 | 1.15 |
| pulse, slow_hot | m2_vsd_min_v | 0.137 | 0.258 |
| ac, fast_cold | cf_low_mhz (row cf_band, at most 2) | 1.73 | 2.60 |
| ac, slow_hot | bw_mhz | 159.7 | 159.1 |
| echo, slow_cold | echo80_err_pct | 8.32 | 2.74 |

Result: the row is met, but cf_band fails at fast_cold (2.60 MHz): M5 keeps ~0.02 V above its
saturation voltage there, and r_out at VS2 collapses.
