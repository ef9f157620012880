* tia_keep: keeps M2 (L = 0.4 um, rated 3.0 V by the HV card) within its rating when X rails high in
* the recovery from an overload (R17). With M2 off, M5 pulls VS2 towards VDD while MK pulls OUT1 to
* ~0.2 V: 3.27 V across M2 at fast_cold. MKP then carries M5's current from VS2 into OUT1, which holds
* VS2 ~0.35 V under VDD and OUT1 near its rest level. At rest it is off: its gate GK sits a diode
* drop (MKR) under VDD, and VS2, 0.6-0.9 V under VDD, leaves MKP's |Vgs| under its threshold, raised
* by the body effect of its well on VDD (pA at fast_cold to ~0.5 uA at slow_hot).
.subckt tia_keep VS2 OUT1 VBN VDD VSS
* MKS: 4 um against the 20 um reference MN0: ~10 uA into MKR (its Vds <= 2.4 V, under 3.0 V).
XMKS GK   VBN VSS  VSS sg13_hv_nmos w=4u l=0.45u ng=1
* MKR: the gate level, W/L 1.4: |Vtp| + ~0.5 V under VDD. Narrower (W/L 1) held VS2 lower but slowed
* the servo's recovery from a return (overload 1.2 % at slow_cold); wider (W/L 2) let MA's gate, on
* VS2's low-pass, reach 3.35 V at fast_cold (notes F23).
XMKR GK   GK  VDD  VDD sg13_hv_pmos w=0.7u l=0.5u ng=1
* MKP: 200 um, to carry ~1 mA within ~0.3 V over its turn-on; L 0.5 um, rated. Its well on VDD, so no
* new well on VS2; its source diffusion and gate overlap on VS2 (~70 fF) count in C1 (k 2.63 -> 3.18).
XMKP OUT1 GK  VS2  VDD sg13_hv_pmos w=200u l=0.5u ng=20
.ends tia_keep
