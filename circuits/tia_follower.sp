* tia_follower: output source follower of jortia. M6 is a PMOS follower in an n-well on OUT (no body
* effect, A_f 0.99), so OUT1 needs no floor under it (F21); M7 sources its 1.2 mA from VDD through
* its cascode M7C (R28, the specification's cascoded current element).
* As built (tt): gm6 ~9 mS (1 GHz into 1.4 pF); OUT rests ~0.85 V above OUT1 (1.3-1.7 V).
.subckt tia_follower OUT1 OUT VBF VDD VSS VBFC
* M6: L = 0.5 um, the PMOS length the kit rates at 3.3 V; 600 um for gm6 ~9 mS at 1.2 mA.
XM6   VSS OUT1 OUT OUT sg13_hv_pmos w=600u l=0.5u ng=60
* M7: 24x the bias block's MP0 (52 um / 2 um at 50 uA): 1.2 mA; L = 2 um for r_o (psrr).
XM7   NF  VBF  VDD VDD sg13_hv_pmos w=1248u l=2u ng=24
* M7C: gate on VBFC (tia_bias); NF follows VDD, so M7's overlap no longer pulls VBF to the quiet OUT.
* L = 0.5 um (rated); W/L twice M7's: Vdsat 0.19 V (slow_cold) and 0.25 V (slow_hot) where an 80 uA
* peak leaves it 0.44 and 0.41 V; narrower (312 um) cost 0.4 MHz of bandwidth at slow_hot.
XM7C  OUT VBFC NF  VDD sg13_hv_pmos w=624u l=0.5u ng=24
.ends tia_follower
