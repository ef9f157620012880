* tia_servo: the DC servo of jortia (R4). A gm-C integrator compares VS2, through an RC low-pass,
* with VREF = VBPC + Vsg(MF): the highest VS2 at which M5C stays saturated, less ~50 mV (MF, in
* weak inversion, sits just under the PMOS threshold). It drives VB1, the foot of Rbias1, and so
* the DC level of IN and M1's current; C_INT integrates, a follower drives VB1, C_VB1 decouples.
* Budget (architecture): <= 50 uA; unity gain <= 20 kHz; VB1 range >= +-0.15 V about IN's DC.
* Its loop gain is A0 (~170, VB1 -> VS2) times gm_s/(s*C_INT); its path and the C2 path
* (s*C2*Rbias1) cancel at w0 = sqrt(gm_s/(C_INT*C2*Rbias1)), where Z_T peaks by the open-loop gain:
* gm_s/C_INT ~ 500 /s keeps w0 near 25 kHz, well under the CF band (notes/failures.md).
.subckt tia_servo VS2 VB1 X VBN VBP VBPC VDD VSS
* Sense low-pass: 250 kOhm with 2 pF to VDD (VS2's reference rail), corner 0.32 MHz: pulses on
* VS2 reach the integrator averaged.
XRS   VS2  VS2F VSS rppd w=0.5u l=481u b=0
XCS   VS2F VDD  cap_cmim w=36.5u l=36.5u
* MF: replica of M5C's threshold (both with bulk on source); 20 um at 2 uA is weak inversion,
* Vsg ~ Vth - 50 mV.
XMF   VSS  VBPC VREF VREF sg13_hv_pmos w=20u l=0.6u ng=1
* MFI: 2 uA into VREF (1:25 of the 50 uA PMOS diode, 20 um / 1 um).
XMFI  VREF VBP  VDD  VDD  sg13_hv_pmos w=0.8u l=1u ng=1
* MT: tail, ~40 nA: W/L 1/1250 of the 50 uA NMOS diode.
XMT   NT   VBN  VSS  VSS  sg13_hv_nmos w=0.2u l=11u ng=1
* MA/MB: input pair, long (offset, and gm/Id lowest in strong inversion): gm ~ 0.4 uS at 20 nA.
XMA   NA   VS2F NT   VSS  sg13_hv_nmos w=0.5u l=20u ng=1
XMB   NB   VREF NT   VSS  sg13_hv_nmos w=0.5u l=20u ng=1
* PA/PB: PMOS diode loads; PAO mirrors MA's current 1:20 into VC, PBO mirrors MB's 1:20 into the
* NMOS mirror NDI/NDO that draws it from VC (symmetrical OTA: VC rises when VS2 > VREF).
* The 1:20 brings gm_s to ~15 nS: with C_INT = 30 pF, unity gain ~10 kHz at A0 ~ 170.
XPA   NA   NA   VDD  VDD  sg13_hv_pmos w=4u l=4u ng=1
XPAO  VC   NA   VDD  VDD  sg13_hv_pmos w=0.2u l=4u ng=1
XPB   NB   NB   VDD  VDD  sg13_hv_pmos w=4u l=4u ng=1
XPBO  ND   NB   VDD  VDD  sg13_hv_pmos w=0.2u l=4u ng=1
XNDI  ND   ND   VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1
XNDO  VC   ND   VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1
* C_INT: 30 pF integrating capacitor on VC.
XCINT VC   VSS  cap_cmim w=141u l=141u
* MBF + MBFI: NMOS follower from VC onto VB1 with a 20 uA sink (1:2.5 of the 50 uA diode). The
* DC input current (dark current, ambient light, +-5 uA) leaves IN through Rbias1 into VB1 and
* must go somewhere: the follower takes it at ~1/gm ~ 3 kOhm, so that the integrator (whose
* output is ~1 nA) never has to.
XMBF  VDD  VC   VB1  VSS  sg13_hv_nmos w=4u l=1u ng=1
XMBFI VB1  VBN  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1
* C_VB1: 10 pF, decouples VB1: the follower's noise and the supply's reach IN only below ~5 MHz.
XCVB1 VB1  VSS  cap_cmim w=81.6u l=81.6u
* MSU1, MSU2: start-up path. At power-up VC starts at 0, M1 is off and X sits near VDD; the two
* diodes charge C_INT from X until X - VC < 2 Vth (~1.4 V), by when M1 conducts and X has fallen.
* In operation X - VC <= 0.9 V (fast_cold, 3.6 V): they stay off, and the integrator, whose
* ~1 nA could take tens of ms to lift 30 pF, only finishes the last millivolts.
XMSU1 X    X    NSU1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMSU2 NSU1 NSU1 VC   VSS sg13_hv_nmos w=1u l=1u ng=1
.ends tia_servo
