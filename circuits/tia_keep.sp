* tia_keep: keeps M2 (L = 0.4 um, 3.0 V for its length) and the gates on VS2 within their rating when
* X rises in the recovery from an overload (R17): VS2 follows X towards VDD and, once M2 is off, M5
* pulls VS2 up while MK pulls OUT1 down. MKP then carries M5's current from VS2 into OUT1.
* Its onset is keyed on VBPC, the line VREF is a PMOS threshold above (R25): MKP's gate rests on VBPC,
* so at rest MKP sees VS2 - VBPC = VREF - VBPC, MF's weak-inversion Vsg, and carries 0.5-2 nA at every
* corner (its body effect, well on VDD, is what keeps it under MF's density). Over ~0.1 V above rest
* MKQ's current, mirrored x10 through RKG, pulls GK down: ~1 mA once VS2 is 0.18-0.3 V over rest
* (a DC sweep of this block at each corner's rest levels). Nothing is drawn from VBPC.
.subckt tia_keep VS2 OUT1 VBPC VDD VSS
* MKP: 40 um carries ~1 mA with GK pulled ~1 V under VBPC; 200 um on a fixed gate cost OUT1 ~4.6 MHz
* of bandwidth (review R27). L 0.5 um, rated. Well on VDD; its source diffusion on VS2 counts in C1 (k).
XMKP OUT1 GK   VS2  VDD  sg13_hv_pmos w=40u l=0.5u ng=4
* RKG: 200 kOhm returns GK to VBPC; with MKP's gate it sets the keeper's response (tens of ns).
XRKG GK   VBPC VSS  rppd w=0.5u l=385u b=0
* MKQ: the sense, a fifth of MKP, same L and well, same gate: its current tracks MKP's and VS2 - VBPC.
XMKQ Q    VBPC VS2  VDD  sg13_hv_pmos w=8u l=0.5u ng=1
* MQD/MQO: x10 from MKQ into GK: 0.1 uA of MKQ pulls GK 0.2 V; L 1 um for matching at nA.
XMQD Q    Q    VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1
XMQO GK   Q    VSS  VSS  sg13_hv_nmos w=10u l=1u ng=1
.ends tia_keep
