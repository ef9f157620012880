* tia_follower: output source follower of jortia. M6 is a PMOS follower in an n-well on OUT (no body
* effect, A_f 0.99), so OUT1 needs no floor under it (F21); M7 sources its 1.2 mA from VDD.
* As built (tt): gm6 ~9 mS (1 GHz into 1.4 pF); OUT rests ~0.85 V above OUT1 (1.3-1.7 V).
.subckt tia_follower OUT1 OUT VBF VDD VSS
* M6: L = 0.5 um, the PMOS length the kit rates at 3.3 V; 600 um for gm6 ~9 mS at 1.2 mA.
XM6   VSS OUT1 OUT OUT sg13_hv_pmos w=600u l=0.5u ng=60
* M7: 24x the bias block's MP0 (52 um / 2 um at 50 uA): 1.2 mA; L = 2 um for r_o (psrr).
XM7   OUT VBF  VDD VDD sg13_hv_pmos w=1248u l=2u ng=24
.ends tia_follower
