* tia_gain2: second stage of jortia. M2 (PMOS) follows X onto VS2 and carries
* I_SS + i_in*(1 + C1/C2) into R2; M5 + M5C give the cascoded I_SS into VS2.
* Budget (architecture, tt 3.3 V): I_SS ~ 1.3 mA, gm2 >= 15 mS, R2 ~ 1.0 kOhm / A_f.
.subckt tia_gain2 X VS2 OUT1 VG5C VBP VBN VDD VSS
* M2: 1200 um at 1.3 mA runs at gm/Id ~ 12 (near weak inversion): gm2 ~ 15 mS for the pole at VS2
* (gm2/(C1 + C_VS2)); bulk on VS2 (own n-well) so that VS2 follows X with no body effect.
XM2   OUT1 X    VS2 VS2 sg13_hv_pmos w=1200u l=0.4u ng=60
* M5: I_SS = 26 x the 50 uA bias diode (20 um / 1 um); L = 1 um for r_o (with M5C it sets r_out at
* VS2, which must stay >> 1/(w*(C1 + C2)) at 2 MHz for the CF band) and a low gm5 (its thermal
* noise is the largest noise term, R5) at an overdrive that fits the headroom (R3).
XM5   N5   VBP  VDD VDD sg13_hv_pmos w=390u l=1u ng=39
* M5C: cascode so that r_out at VS2 >> 1/(w*(C1 + C2)) (CF band); wide for a low Vdsat; bulk on its
* source (own n-well), so its threshold is the one that the servo's replica MF copies. Its gate
* VG5C is driven by MB5 (regulated cascode): a plain cascode of these thick-oxide PMOS gave only
* ~20 kOhm at VS2 (gm*r_o ~ 17 with M5 near triode), which lifted |Z_T| below 2 MHz.
XM5C  VS2  VG5C N5  N5  sg13_hv_pmos w=800u l=0.6u ng=80
* MB5 + MB5I: the booster, a PMOS common-source stage on N5 (~5 uA, weak inversion, gain ~100):
* it holds N5 at VDD - Vsg(MB5) ~ VDD - 0.45 V, which keeps M5 saturated, and multiplies r_out.
XMB5  VG5C N5   VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20
XMB5I VG5C VBN  VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
* R2: 1.08 kOhm puts the untrimmed mid-code Z_T (tt ~5.15 kOhm) where R2's +-10 % process spread
* stays inside the trim window [5.0/s15, 5.0/s0] ~ [4.3, 6.2] kOhm at every corner.
XR2   OUT1 VSS VSS rppd w=4u l=16.4u b=0
.ends tia_gain2
