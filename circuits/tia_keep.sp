* tia_keep: keeps M2 (L = 0.4 um, 3.0 V for its length) and the gates on VS2 within their rating when
* X rises in the recovery from an overload (R17): VS2 follows X towards VDD and, once M2 is off, M5
* pulls VS2 up while MK pulls OUT1 down. MKP then carries M5's current from VS2 into OUT1.
* Its onset is keyed on VBPC, the line VREF is a PMOS threshold above (R25): the sense MKQ has its gate
* on VBPC, so at rest it sees VS2 - VBPC = VREF - VBPC, MF's weak-inversion Vsg, and carries well under
* a nA at every corner (its body effect, well on VDD, keeps it under MF's density); mirrored x10 into
* RKG it pulls MKP's gate GK down from VDD once VS2 is ~0.15 V over rest: MKP carries ~1 mA at 0.18-0.30 V
* over rest and under 1 nA at rest (a DC sweep of this block at each corner's rest levels). Only a gate
* sits on VBPC: GK returned to VBPC drew the mirror's current from VBPC's 200 kOhm filter and latched
* (VBPC 1.2 V, the keeper on, in the model bench's block deck; notes F25).
.subckt tia_keep VS2 OUT1 VBPC VDD VSS
* MKP: 40 um carries ~1 mA once GK is pulled well under VBPC; 200 um on a fixed gate cost OUT1 ~4.6 MHz
* of bandwidth (review R27). L 0.5 um, rated. Well on VDD; its source diffusion on VS2 counts in C1 (k).
XMKP OUT1 GK   VS2  VDD  sg13_hv_pmos w=40u l=0.5u ng=4
* RKG: 200 kOhm returns GK to VDD (MKP off). With CGK it is the loop's dominant pole.
XRKG GK   VDD  VSS  rppd w=0.5u l=385u b=0
* CGK: 1 pF makes RKG's pole (200 ns) dominant in the loop VS2 -> MKQ -> x10 -> GK -> MKP -> VS2, whose
* gain once engaged is about GK's swing over MKQ's n*kT/q (an estimate, ~50-90). With MKP's gate only
* on GK it rang at ~19 MHz once engaged (clamp case at fast_hot: OUT1 0.23-1.4 V, M2's Vgd 3.09 V, and
* the power-up decks slowed 10x; notes F27). In the same case 0.5 pF held, 20 kOhm with 1 pF barely.
* Top plate on GK, bottom on VDD.
XCGK GK   VDD  cap_cmim w=25.8u l=25.8u
* MKQ: the sense, 2/5 of MKP, same L and well: its current follows VS2 - VBPC. 8 um put VS2 at 3.20 V
* for 1 mA at fast_cold, 16 um at 3.18 V (DC sweep; MA's gate follows VS2's low-pass, held to 3.23 V).
XMKQ Q    VBPC VS2  VDD  sg13_hv_pmos w=16u l=0.5u ng=2
* MQD/MQO: x10 from MKQ into GK: 0.5 uA of MKQ pulls GK 1 V; L 1 um for matching at nA.
XMQD Q    Q    VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1
XMQO QC   Q    VSS  VSS  sg13_hv_nmos w=10u l=1u ng=1
* MQC: cascode, gate on VBPC (~VDD - 1.2 V): GK rests at VDD, and MQO alone carried it (3.60 V at
* rest, 3.73 V as OUT1's step kicked GK over VDD, fast_cold, stress bench); it only passes current.
XMQC GK   VBPC QC   VSS  sg13_hv_nmos w=10u l=1u ng=1
.ends tia_keep
