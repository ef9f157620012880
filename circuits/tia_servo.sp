* tia_servo: the low-frequency path of jortia (R4, R11). A PI servo compares VS2 (low-passed) with
* VREF, M5C's saturation edge less ~0.1 V, and drives VB1, the foot of Rbias1, through a follower.
.subckt tia_servo VS2 VB1 X VBN VBP VBPC VBK VDD VSS
* Sense low-pass: 250 kOhm, 0.4 pF to VDD: 1.6 MHz, far above the servo's crossover; light on VS2 (F14).
XRS   VS2  VS2F VSS rppd w=0.5u l=481u b=0
XCS   VS2F VDD  cap_cmim w=16.3u l=16.3u
* MF: replica of M5C's threshold (bulk on source); 40 um at ~1.5 uA, weak inversion.
XMF   VSS  VBPC VREF VREF sg13_hv_pmos w=40u l=0.6u ng=4
* MFI: ~1.5 uA into VREF.
XMFI  VREF VBP  VDD  VDD  sg13_hv_pmos w=0.6u l=1u ng=1
* MA/MB: pair on one ~1.3 uA tail, each source through 0.5 MOhm: gm ~0.9 uS, linear over +-0.5 V.
* One tail, so its mismatch is common mode (F7).
XMA   NA   VS2F SA   VSS  sg13_hv_nmos w=2u l=2u ng=1
XMB   NB   VREF SB   VSS  sg13_hv_nmos w=2u l=2u ng=1
XRDA  SA   ST   VSS  rppd w=0.5u l=960u b=0
XRDB  SB   ST   VSS  rppd w=0.5u l=960u b=0
XMT   ST   VBN  VSS  VSS  sg13_hv_nmos w=0.8u l=0.9u ng=1
* PA/PB: diode loads. PAO, PBO: 1:3.6 mirrors, gm_s ~0.25 uS, +-0.36 uA out; same L as the diodes.
XPA   NA   NA   VDD  VDD  sg13_hv_pmos w=20u l=4u ng=1
XPAO  VC   NA   VDD  VDD  sg13_hv_pmos w=5.6u l=4u ng=1
XPB   NB   NB   VDD  VDD  sg13_hv_pmos w=20u l=4u ng=1
XPBO  ND   NB   VDD  VDD  sg13_hv_pmos w=5.6u l=4u ng=1
* NDI/NDO: turn PBO's current around into VC; long for matching.
XNDI  ND   ND   VSS  VSS  sg13_hv_nmos w=4u l=16u ng=1
XNDO  VC   ND   VSS  VSS  sg13_hv_nmos w=4u l=16u ng=1
* RP: 100 kOhm, the proportional term gm_s*RP ~0.025 V/V (VS2 -> VB1, ~1.3 uS at IN): the servo's
* crossing with the C2 path near 0.2 MHz, under the CF band.
XRP   VC   NI   VSS  rppd w=0.5u l=192u b=0
* C_INT: 30 pF, the integral; the PI zero 1/(RP*C_INT) near 50 kHz.
XCINT NI   VSS  cap_cmim w=141u l=141u
* MBF: follower onto VB1, 20 uA sink (MBFI, 1:2.5 of the diode); it takes the DC input current
* (+-5 uA) from Rbias1 (F2). L = 4 um: its drain is on VDD.
XMBF  VDD  VC   VB1  VSS  sg13_hv_nmos w=16u l=4u ng=1
XMBFI VB1  VBN  VSS  VSS  sg13_hv_nmos w=8u l=0.45u ng=1
* C_VB1: 10 pF; the follower's and RP's noise reach IN only below ~5 MHz.
XCVB1 VB1  VSS  cap_cmim w=81.6u l=81.6u
* Start-up detector: while X sits near VDD (M1 off, C_INT empty), MDET is off, MDS holds S low and MSU
* feeds MLIM's ~3 uA into C_INT; in operation X stays >= 1.2 V below VDD and MSU is off.
* MDET's gate sees X through RDG, and MDG1-2 (two PMOS diodes from VDD, W/L 8) hold that gate
* ~2.2 V under VDD when X floors on an overload (~14 uA through RDG, fast_cold): |Vgs| of MDET under the kit's
* 3.3 V (R17; was 3.58 V). At rest X is 1.3-1.5 V under VDD, under the diodes' knee: RDG carries nA.
XRDG  X    GD   VSS  rppd w=0.5u l=192u b=0
XMDG1 GD1  GD1  VDD  VDD  sg13_hv_pmos w=4u l=0.5u ng=1
XMDG2 GD   GD   GD1  VDD  sg13_hv_pmos w=4u l=0.5u ng=1
XMDET S    GD   VDD  VDD  sg13_hv_pmos w=1u l=1u ng=1
* MDSC: cascode on MDS, gate on VBPC (~VDD - 1.2 V): in operation S sits at VDD and MDS alone carried
* it all (3.59 V at fast_cold); now MDS keeps ~1 V and MDSC the rest. MDSL: a PMOS over them, gate on
* VBK (~1 V), so that S stops a PMOS threshold over VBK (2.0-2.1 V at fast_cold) when MDET is off
* (MDET's Vds and MSU's Vgb ~1.5 V; were 3.59 V); MSU is fully on there. No NMOS gate sits on S: it
* rests at VDD.
XMDSL SS   VBK  S    VDD  sg13_hv_pmos w=1u l=1u ng=1
XMDSC SS   VBPC SD   VSS  sg13_hv_nmos w=1u l=1u ng=1
XMDS  SD   VBN  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1
XMLIM NL   VBP  VDD  VDD  sg13_hv_pmos w=1.5u l=1u ng=1
XMSU  NI   S    NL   VDD  sg13_hv_pmos w=1u l=0.5u ng=1
.ends tia_servo
