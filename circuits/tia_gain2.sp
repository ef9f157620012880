* tia_gain2: second stage of jortia. M2 (PMOS) follows X onto VS2 and carries
* I_SS + i_in*(1 + C1/C2) into R2; M5 + M5C give the cascoded I_SS into VS2.
* Budget (architecture, tt 3.3 V): I_SS ~ 1.3 mA, gm2 >= 15 mS, R2 ~ 1.0 kOhm / A_f; as built
* I_SS = 1.15 mA and gm2 ~ 11.5 mS (headroom, R3; see notes/failures.md), R2 = 1.01 kOhm.
.subckt tia_gain2 X VS2 OUT1 VBP VBPC VDD VSS
* M2: 800 um at 1.15 mA (gm/Id ~ 10, gm2 ~ 11.5 mS) for the pole at VS2, gm2/(C1 + C_VS2); wider
* gave more gm2 but its drain capacitance on OUT1 cost more bandwidth than the gm2 returned. Bulk
* on VS2 (own n-well) so that VS2 follows X with no body effect.
XM2   OUT1 X    VS2 VS2 sg13_hv_pmos w=800u l=0.4u ng=40
* M5: I_SS = 1.15 mA, 23 x the 50 uA bias diode (MP0, 52 um / 2 um); 1.15 mA rather than the
* planned 1.3 mA lowers OUT1's DC (I_SS*R2) by ~0.15 V for the 80 uA pulse at 3.0 V (R3). L = 2 um:
* these thick-oxide PMOS reach a useful r_o only ~0.1 V past their saturation voltage, and r_o
* grows with L; with M5C this keeps r_out at VS2 >> 1/(w*(C1 + C2)) at 2 MHz (CF band). Wide for
* Vdsat ~0.25 V (headroom, R3); gm5 ~6 mS, its thermal noise the largest noise term (R5).
XM5   N5   VBP  VDD VDD sg13_hv_pmos w=1200u l=2u ng=60
* M5C: cascode, L = 1 um for r_o; wide for a low Vdsat; bulk on its source (own n-well), so its
* threshold is the one that the servo's replica MF copies; gate on the low-voltage cascode line.
XM5C  VS2  VBPC N5  N5  sg13_hv_pmos w=1000u l=1u ng=50
* R2: 1.0 kOhm puts the untrimmed mid-code Z_T (tt ~4.95 kOhm) where R2's +-10 % process spread
* stays inside the trim window [5.0/s15, 5.0/s0] ~ [4.3, 6.2] kOhm at every corner.
XR2   OUT1 VSS VSS rppd w=4u l=15.2u b=0
.ends tia_gain2
