# noise_stretch, attempt 1: half the transconductance in M5 and OUT1's sink (not kept)

Row: noise_stretch (noise.in_50mhz_pa at slow_hot, at most 2.5 pA/rtHz; a stretch row). The
extracted core reads 2.97 pA/rtHz; M5 (I_SS's source) gives 47 % of the noise power and OUT1's sink
MK 16 % (noise bench breakdown, `signoff sim signoff/jortia.toml noise --corner slow_hot --samples 0`,
the circuit at f205626 before this attempt). Both are current sources whose noise current is 4kT*gamma*gm:
at the same current, a quarter of the W/L halves gm and the noise power.

Edit (on a copy of the working tree at f205626, with the keeper and the trim gate limiter; not kept):

    tia_gain2:   XM5  w=1200u ng=60 -> w=300u ng=15 (l 2u);  XMK w=120u ng=10 -> w=30u ng=3 (l 2u)
    tia_bias:    XMP0, XMPN1, XMPN2 w=52u ng=2 -> w=13u ng=1;  XMKD w=12u -> 3u (the mirrors' ratios stay)
    tia_follower: XM7 w=1248u ng=24 -> w=312u ng=6 (it mirrors NP through VBF)
    tia_servo:   XMFI, XMLIM l=1u -> 4u (on VBP: their currents stay)

Runs: `signoff sim signoff/jortia.toml BENCH --corner C --samples 0 --schematic` on the copy and on
an unchanged copy of the same tree (the whole core as schematic, since the drawn M5 was not redrawn):

| bench, corner | figure | unchanged | attempt |
|---|---|---|---|
| noise, slow_hot | in_50mhz_pa (M5's share) | 3.31 (51 %) | 2.64 (35 %) |
| echo, slow_hot | echo80_err_pct | 1.18 | 0.10 |
| ac, slow_hot | bw_mhz | 145.4 | 147.1 |
| ac, fast_cold | cf_low_mhz (row cf_band, at most 2) | 1.67 | 2.78 |
| psrr, slow_cold | psrr_1mhz_db (row psrr, at least 30) | 36.7 | 29.7 |
| pulse, slow_cold | peak_kohm / lin_err_pct | 5.88 / 0.06 | 6.03 / 0.21 |

Result: noise falls by 20 % (2.97 -> ~2.4 pA/rtHz expected on the extracted core), but two locked
rows fail: M5 at twice the overdrive in the same L has a quarter of the r_o relative to its current,
so VS2's resistance falls (|Z_T| rises below the CF band: cf_band) and VDD reaches I_SS through M5's
output conductance (psrr). Keeping r_o needs L four times longer at the same W/L/4 (W 1200 um -> 1200
um, L 2 -> 8 um): four times M5's gate area on VBP and its drain capacitance on N5. Not tried yet.
