* tia_servo: the low-frequency path of jortia (R4, R11, R18, R19). A PI servo compares VS2 (low-passed)
* with VREF, M5C's saturation edge less ~0.1 V, and drives VB1, the foot of Rbias1, through a follower.
* Its large-signal route (notes F24) is keyed on time: a fast path slews C_INT down only while X has sat
* on its low rail for ~1 us (an ambient step; a return rails X for 0.3-0.5 us), and a ceiling returns
* C_INT's charge once VS2 is a few tens of mV over VREF (where the gain rises fastest). Both are off at rest.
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
* RP + RF: 108 kOhm, the proportional term gm_s*RP ~0.027 V/V (VS2 -> VB1, ~1.4 uS at IN): the servo's
* crossing with the C2 path near 0.2 MHz, under the CF band; 100 kOhm in all left lf_peak_db 0.1 dB
* higher than before RF (F24), 108 lowers it and costs cf_band ~3 % at fast_cold. RF sits under NI, where the
* fast path and the ceiling act: their I*RF (80 mV at 15 uA) moves VC but is not stored in C_INT, which
* is the overshoot that repays C2's charge after a step (F24: 4 kOhm left VS2 low, 12 kOhm overshot).
* With C_INT 45 pF, RF is 5.3 kOhm and RP 103 kOhm: the same I*RF for the fast path's 1.5x current.
XRP   VC   NI   VSS  rppd w=0.5u l=197u b=0
XRF   NI   NF   VSS  rppd w=1u l=20.5u b=0
* C_INT: 45 pF, the integral; the PI zero 1/(RP*C_INT) near 35 kHz. 30 pF stored more of a pulse's dip
* of VS2, so VS2 came back ~60 mV over rest 2 us after an 80 uA pulse, near M5C's edge, and a probe
* then read +1.0 % at fast_cold (R25, notes F25); 45 pF reads 0.42-0.51 % (next_shot, two keepers).
XCINT NF   VSS  cap_cmim w=172.7u l=172.7u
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
* 3.3 V (R17; was 3.58 V). At rest X is 1.3-1.6 V under VDD, near the diodes' knee: MDG1-2 feed X through
* RDG ~0.3 uA at tt, ~1-2 uA hot, <0.1 uA cold (GD - X at the operating point over RDG's ~100 kOhm).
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
* Fast path down (R18). XD: X through 4 MOhm (rhigh) and 0.175 pF, 0.7 us: 0.25 uS on X above 0.23 MHz
* (1 MOhm lowered A0 enough to lift lf_peak_db by 0.07 dB, F24).
XRXD  X    XD   VSS  rhigh w=0.5u l=1470u b=0
XCXD  XD   VSS  cap_cmim w=10.8u l=10.8u
* MXT: 2 uA from VBP (M5's line, 1:575). MXR: weak (W/L 1/3), gate on VSS: it holds XS ~1.3 V and takes
* the tail until X and XD are both below ~0.25-0.37 V over the corners (X's rail 0.07-0.12 V; an echo
* pair takes X no lower than 0.68 V). MXD, MXD2: W/L 4, in series, so both X now and X 0.7 us ago must
* be low; 4 um, not 10: W 10 um with 1 MOhm of rppd from X cost 1.7 MHz of bandwidth at slow_hot, these 1.2 (F24).
* Bulks on XS (a well of their own): X at VSS puts no more than ~1.5 V on a gate.
XMXT  XS   VBP  VDD  VDD  sg13_hv_pmos w=2.1u l=2u ng=1
XMXR  VSS  VSS  XS   XS   sg13_hv_pmos w=1u l=3u ng=1
XMXD  XM   X    XS   XS   sg13_hv_pmos w=4u l=1u ng=1
XMXD2 NXF  XD   XM   XS   sg13_hv_pmos w=4u l=1u ng=1
* NXF/NXFO: x7.5, 15 uA out of NI (C_INT slews ~0.3 V/us); it stops as soon as X leaves its rail, i.e.
* once VB1 has passed its new level (F24, at C_INT 30 pF: 20 uA limit-cycled, a fixed 10 uA with RF did
* not). With 45 pF, 10 uA read 2.13 % at slow_cold in ambient_step_5ua, 15 uA with the ceiling at x3
* 1.94 % (F25).
XNXF  NXF  NXF  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1
XNXFO NI   NXF  VSS  VSS  sg13_hv_nmos w=15u l=2u ng=1
* Ceiling (R19): once VS2 is ~1 nVt (25-40 mV) over VREF, current enters NI. MCA/MCB: undegenerated pair
* on MCT's tail (~5 uA in a DC sweep of the pair alone at tt's bias levels), MCA's gate on VS2 itself (VS2F's 0.1 us lag let a return's overshoot through:
* +4.4 % at 2 us, F24; its gate adds ~0.07 units to k, i.e. ~9 fF on VS2), bulks on SC (an isolated p-well: VS2 reaches 3.3 V at fast_cold).
* MCT2 (0.7 of MCT, same type and L) mirrored by PCR/MCR sources 0.7 of the tail into H2: MCA passes it
* only above VREF + nVt*ln(7/3); at rest it is 0.2 of the tail short and H2 sits at VDD. PH2 takes the
* excess, PHO2 gives it x4.5 into NI (up to ~7 uA; x3 into C_INT's former 30 pF, the same slew): with
* the ceiling engaged the servo loop keeps 30.2 deg at fast_cold (loop bench, pm_servo_ceil_deg; at
* 30 pF x10 had none, x1 let a return's overshoot through, F24).
XMCA  H2   VS2  SC   SC   sg13_hv_nmos w=4u l=1u ng=1
XMCB  VDD  VREF SC   SC   sg13_hv_nmos w=4u l=1u ng=1
XMCT  SC   VBN  VSS  VSS  sg13_hv_nmos w=8u l=2u ng=1
XMCT2 PCR  VBN  VSS  VSS  sg13_hv_nmos w=5.6u l=2u ng=1
XPCR  PCR  PCR  VDD  VDD  sg13_hv_pmos w=4u l=2u ng=1
XMCR  H2   PCR  VDD  VDD  sg13_hv_pmos w=4u l=2u ng=1
XPH2  H2   H2   VDD  VDD  sg13_hv_pmos w=2u l=1u ng=1
XPHO2 NI   H2   VDD  VDD  sg13_hv_pmos w=9u l=1u ng=1
.ends tia_servo
