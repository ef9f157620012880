* jortia noise: input-referred current noise density from .noise with the PD current source as
* the input (code 8, default sparse solver: KLU breaks .noise). Prints in_50mhz_pa (pA/rtHz at
* 50 MHz) and in_10mhz_pa; benches/noise_terms.py then prints each budget term's share of the
* output noise power at 50 MHz (n_<term>_pct), so that a move in the noise shows its cause (R5).
.include ../circuits/jortia.sp
.include fixture.inc
.control
op
noise v(out) ipd lin 5 10meg 50meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_terms.txt all
let in10pa = inoise_spectrum[0]*1e12
let in50pa = inoise_spectrum[4]*1e12
echo "in_10mhz_pa = $&in10pa"
echo "in_50mhz_pa = $&in50pa"
.endc
.end
