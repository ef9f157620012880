# linearity_hot, attempt 3: lower saturation voltages, the margins kept

Row: linearity_hot (pulse.lin_err_pct at slow_hot, at most 2 %). Baseline 4.92 %; notes F13.

Edit (on a copy of the tree at 09302b3; not kept):

    tia_gain2: XM5  w=1200u ng=60 -> w=2400u ng=120;  XM5C w=1000u ng=50 -> w=1500u ng=75
    tia_bias:  XMP0, XMPN, XMPN1 w=52u ng=2 -> w=104u ng=4 (the currents stay);  XMPC w=4.3u -> 6.5u
    tia_servo: XMFI w=0.6u -> 1.2u, XMLIM w=1.5u -> 3u (on VBP: their currents stay)
    layout/draw.py: M5 and M5C as above

Twice M5's width at the same current lowers its saturation voltage by 0.05-0.07 V, and a wider M5C
lowers its Vsg; a wider MPC gives that to VS2 while M5 keeps its margin at fast_cold.

Runs: as attempt 1 (copy, layout/draw.py, `signoff sim ... --samples 0`, core extracted):

| bench, corner | figure | baseline | attempt |
|---|---|---|---|
| pulse, slow_hot | lin_err_pct | 4.92 | 1.63 |
| pulse, slow_cold | peak_kohm (row pulse_response, 4.25-6.25) | 6.10 | 6.19 |
| pulse, slow_cold | lin_err_pct (row linearity) | 0.37 | 0.34 |
| psrr, slow_cold | psrr_1mhz_db (row psrr, at least 30) | 34.3 | 31.4 |
| ac, fast_cold | cf_low_mhz (row cf_band, at most 2) | 1.73 | 1.85 |
| ac, slow_hot | bw_mhz (row bandwidth, at least 150) | 159.7 | 158.5 |
| loop, fast_hot | pm_deg | 72.2 | 71.9 |
| noise, slow_hot | in_50mhz_pa | 2.78 | 2.96 |
| echo, slow_cold | echo80_err_pct / echo40_err_pct | 8.32 / 0.63 | 3.57 / 0.83 |
| overload, slow_cold | ovl_err_pct | 0.22 | 0.52 |

`signoff run signoff/tia_gain2.toml` on the copy: LVS failed (M5C's 75 fingers: layout/draw.py pairs
fingers on shared diffusions). A variant with M5C as drawn (1000 um) and MF 14 um gave lin_err_pct
1.77 %, psrr 31.0 dB, cf_low 1.92 MHz, pulse_response 6.14 kOhm.

Result: the row is met, and every row that was run holds, but pulse_response keeps 0.9 % to its
limit and psrr 1.4 dB (M5's drain junction to its VDD well doubles the ripple current into N5), both
locked rows at corners without mismatch. Not kept: the release keeps the locked rows' margins.
