* tia_servo: the DC servo of jortia (R4). A gm-C integrator compares VS2, through an RC low-pass,
* with VREF = VBPC + Vsg(MF): the highest VS2 at which M5C stays saturated, less ~0.1 V (MF, in
* weak inversion, sits just under the PMOS threshold). Its output VC drives VB1, the foot of
* Rbias1, through a follower, and so the DC level of IN and M1's current.
* Budget (architecture): <= 50 uA; unity gain <= 20 kHz; VB1 range >= +-0.15 V about IN's DC.
* Its loop gain is A0 (~170, VB1 -> VS2) times gm_s/(s*C_INT); its path and the C2 path
* (s*C2*Rbias1) cancel at w0 = sqrt(gm_s/(C_INT*C2*Rbias1)), where Z_T peaks by the open-loop gain:
* gm_s/C_INT ~ 200 /s keeps w0 near 10 kHz, under the CF band (notes/failures.md). VS2's error
* saturates at ~1 V (a rail), so the integrator's rate is at most gm_s*1 V/C_INT: the input pair
* is degenerated to stay linear over +-0.5 V, and two detectors on X move VC fast when the loop is
* far out (start-up, steps of DC input current).
.subckt tia_servo VS2 VB1 X VBN VBP VBPC VDD VSS
* Sense low-pass: 250 kOhm with 0.4 pF to VDD (VS2's reference rail), corner 1.6 MHz, well above
* the loop's crossover, 30x down on VS2's signal at 50 MHz; 250 kOhm loads VS2 lightly (a load
* there adds a quadrature current to Z_T below the CF band, like r_out of M5C).
XRS   VS2  VS2F VSS rppd w=0.5u l=481u b=0
XCS   VS2F VDD  cap_cmim w=16.3u l=16.3u
* MF: replica of M5C's threshold (both with bulk on source); 40 um at ~1.5 uA is weak inversion.
XMF   VSS  VBPC VREF VREF sg13_hv_pmos w=40u l=0.6u ng=4
* MFI: ~1.5 uA into VREF (0.6 um / 1 um against the 52 um / 2 um PMOS diode).
XMFI  VREF VBP  VDD  VDD  sg13_hv_pmos w=0.6u l=1u ng=1
* MA/MB: input pair on one ~1.3 uA tail (MT, ~1:40 of the 20 um NMOS diode), each source through
* 0.5 MOhm (RDA, RDB) to the tail: gm = 1/(RDA + RDB + 2/gm_m) ~ 0.9 uS, linear while
* |VS2F - VREF| < 0.5 uA * 1 MOhm ~ 0.5 V. One tail, so that its mismatch is common mode: two
* tails with a resistor between them turned their ~10 % mismatch into ~0.3 V of servo offset.
XMA   NA   VS2F SA   VSS  sg13_hv_nmos w=2u l=2u ng=1
XMB   NB   VREF SB   VSS  sg13_hv_nmos w=2u l=2u ng=1
XRDA  SA   ST   VSS  rppd w=0.5u l=960u b=0
XRDB  SB   ST   VSS  rppd w=0.5u l=960u b=0
XMT   ST   VBN  VSS  VSS  sg13_hv_nmos w=0.8u l=0.9u ng=1
* PA/PB: PMOS diode loads; PAO mirrors MA's current 1:290 into VC, PBO mirrors MB's 1:290 into
* the NMOS mirror NDI/NDO that draws it from VC (symmetrical OTA: VC rises when VS2 > VREF).
* The 1:290 brings gm_s to ~6 nS (its output to +-3 nA): with C_INT = 30 pF, unity gain <= 10 kHz
* where A0 is highest (slow_cold), for a servo phase margin >= 60 deg (R4). The mirror devices are
* long and large (58 um2 and more) because their mismatch, referred to VS2, is scaled by the pair's
* wide linear range: ~2.5 % of current mismatch is ~15 mV of servo offset.
XPA   NA   NA   VDD  VDD  sg13_hv_pmos w=20u l=4u ng=1
XPAO  VC   NA   VDD  VDD  sg13_hv_pmos w=5.6u l=4u ng=1
XPB   NB   NB   VDD  VDD  sg13_hv_pmos w=20u l=4u ng=1
XPBO  ND   NB   VDD  VDD  sg13_hv_pmos w=5.6u l=4u ng=1
XNDI  ND   ND   VSS  VSS  sg13_hv_nmos w=4u l=16u ng=1
XNDO  VC   ND   VSS  VSS  sg13_hv_nmos w=4u l=16u ng=1
* RP + C_INT: the PI network on VC. RP = 100 kOhm gives the proportional gain gm_s*RP ~ 0.025
* (VS2 -> VB1), i.e. ~1.3 uS from VS2 to IN: its crossing with the C2 path, gm_s*RP/(Rbias1*C2),
* sits near 0.2 MHz, under the CF band. C_INT = 30 pF puts the zero 1/(RP*C_INT) near 50 kHz.
XRP   VC   NI   VSS  rppd w=0.5u l=192u b=0
XCINT NI   VSS  cap_cmim w=141u l=141u
* MBF + MBFI: NMOS follower from VC onto VB1 with a 20 uA sink (1:2.5 of the 50 uA diode). The
* DC input current (dark current, ambient light, +-5 uA) leaves IN through Rbias1 into VB1 and
* must go somewhere: the follower takes it at ~1/gm ~ 3 kOhm, so that the integrator (whose
* output is a few nA) never has to. L = 4 um: its drain is on VDD, and 1/(gm*r_o) puts supply on VB1.
XMBF  VDD  VC   VB1  VSS  sg13_hv_nmos w=16u l=4u ng=1
XMBFI VB1  VBN  VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=1
* C_VB1: 10 pF, decouples VB1: the follower's noise and the supply's reach IN only below ~5 MHz.
XCVB1 VB1  VSS  cap_cmim w=81.6u l=81.6u
* Up detector (start-up). At power-up C_INT is empty: VB1 = 0, M1 is off and the load holds X near
* VDD. MDET (gate on X) is then off and MDS holds S low, so MSU feeds MLIM's ~3 uA into C_INT
* (~0.1 V/us). Once VB1 nears IN's working level, M1 conducts and X falls by more than a PMOS
* threshold: MDET pulls S to VDD and MSU is off. In operation X stays at least ~1.2 V below VDD
* (X = VS2 - Vsg2, VS2 <= VDD - 0.5 V), so MSU stays off (its gate on VDD).
XMDET S    X    VDD  VDD  sg13_hv_pmos w=1u l=1u ng=1
XMDS  S    VBN  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1
XMLIM NL   VBP  VDD  VDD  sg13_hv_pmos w=1.5u l=1u ng=1
XMSU  NI   S    NL   VDD  sg13_hv_pmos w=1u l=0.5u ng=1
.ends tia_servo
