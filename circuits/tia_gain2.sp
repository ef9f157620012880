* tia_gain2: second stage of jortia. M2 (PMOS) follows X onto VS2 and carries I_SS + i_in*(1 + C1/C2)
* into OUT1; M5 + M5C give the cascoded I_SS; MK takes 0.5 mA of it at DC, so R2 carries the rest and
* OUT1 rests at ~0.6 V. As built (tt): I_SS 1.15 mA, gm2 ~10.6 mS, R2 1.0 kOhm. N5 is a port only so
* that the top can hang M5C's well junction on it (circuits/tia_wells.sp).
.subckt tia_gain2 X VS2 OUT1 VBP VBPC VBK N5 VDD VSS
* M2: 800 um at gm/Id ~10 for the pole at VS2; wider cost more on OUT1 than it gave (F6). Bulk on VS2.
XM2   OUT1 X    VS2 VS2 sg13_hv_pmos w=800u l=0.4u ng=40
* M5: 23x the bias diode, I_SS 1.15 mA (not 1.3: headroom, F8); L = 2 um for r_o (F4), wide for Vdsat.
XM5   N5   VBP  VDD VDD sg13_hv_pmos w=1200u l=2u ng=60
* M5C: cascode, L = 1 um for r_o, wide for a low Vdsat; bulk on source, as the servo's replica MF.
XM5C  VS2  VBPC N5  N5  sg13_hv_pmos w=1000u l=1u ng=50
* MK: OUT1's DC sink, 10x the bias block's MKD (0.5 mA): OUT1 ~0.6 V instead of I_SS*R2 ~1.2 V gives M2
* room for a second full-scale echo at slow_hot (F21). L = 2 um: r_o ~80 kOhm >> R2; not longer, its
* drain capacitance on OUT1 cost 12 MHz of bandwidth at L = 4 um.
XMK   OUT1 VBK  VSS VSS sg13_hv_nmos w=120u l=2u ng=10
* R2: 1.03 kOhm keeps the mid-code Z_T inside the trim window over R2's +-10 % spread; 3 % more
* than the first cut's 1.0 kOhm makes up for the sink's r_o and the PMOS follower (F21).
XR2   OUT1 VSS VSS rppd w=4u l=15.7u b=0
.ends tia_gain2
