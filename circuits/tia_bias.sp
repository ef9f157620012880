* tia_bias: bias mirror of jortia from the 50 uA bench reference into IREF. Every gate line leaves
* through an RC low-pass (0.16 MHz, R5) to its own rail (PMOS lines to VDD, R9); nothing self-biased.
.subckt tia_bias IREF VBN VBNC1 VBP VBPC VBPX VBK VBF VDD VSS VBFC
* MN0: reference diode, 20 um at 50 uA (~0.74 V). MN0T: a second diode, lifts IREF to ~1.6 V for the cascodes.
XMN0T IREF IREF NB0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN0  NB0  NB0  VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* RSB: standby current from VDD into the two diodes (2.0 MOhm at tt), so that with IREF absent (an idled
* channel, IREF later than VDD) the lines hold at ~2 % of their bias instead of collapsing (R26):
* 1.03 uA at tt, 0.70-1.45 uA over the corners; with IREF present it adds 0.83 uA (1.7 %) at tt.
XRSB  VDD  IREF VSS rppd w=0.5u l=4000u b=0
* MN1..MN3: 50 uA each into the PMOS diodes; MN1C..MN3C cascode them so VDD does not set these
* currents (~10 uA/V unscreened, F5).
XMN1  N1C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN1C NP   IREF N1C VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN2  N2C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN2C NPC  IREF N2C VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN3  N3C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN3C NPX  IREF N3C VSS sg13_hv_nmos w=20u l=0.45u ng=2
* MP0: PMOS diode, 52 um / 2 um: 1:23 into M5 gives I_SS ~1.15 mA.
XMP0  NP  NP  VDD VDD sg13_hv_pmos w=52u l=2u ng=2
* MPC: narrow diode for VBPC: M5C's Vsg plus M5's Vdsat plus ~0.1 V, the least that keeps r_o (F4).
XMPC  NPC NPC VDD VDD sg13_hv_pmos w=4.3u l=0.6u ng=1
* MPXD + RSXB: 1:22 replica of the input stage's degenerated load (120 um / 5.45 um, 0.5 k * 22).
XMPXD NPX NPX NSXB VDD sg13_hv_pmos w=5.45u l=1u ng=1
XRSXB VDD NSXB VSS rppd w=0.5u l=21u b=0
* MPN1, MPN2: mirror the PMOS diode (50 uA each) into the NMOS references below.
XMPN1 NC1 NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
XMPN2 NK  NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
* MC1: diode for M1C's gate, same L as M1C: M1's drain at 0.29 V (cold) to 0.44 V (hot), just past
* M1's Vdsat, so that X may fall ~0.9 V in a second full-scale echo at slow_hot (notes F21).
XMC1  NC1 NC1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* MKD: diode for OUT1's sink MK in tia_gain2 (1:10, the same L of 2 um), ~1.0 V.
XMKD  NK  NK  VSS VSS sg13_hv_nmos w=12u l=2u ng=1
* Gate filters: 200 kOhm rppd with 5 pF cap_cmim, 0.16 MHz; the PMOS lines' resistors over an
* n-well on VDD (body VDD), so their parasitic follows VDD too (F5).
XRF1  NB0  VBN  VSS rppd w=0.5u l=385u b=0
XCF1  VBN  VSS  cap_cmim w=57.7u l=57.7u
XRF3  NC1  VBNC1 VSS rppd w=0.5u l=385u b=0
XCF3  VBNC1 VSS cap_cmim w=57.7u l=57.7u
XRF4  NP   VBP  VDD rppd w=0.5u l=385u b=0
XCF4  VBP  VDD  cap_cmim w=57.7u l=57.7u
XRF5  NPC  VBPC VDD rppd w=0.5u l=385u b=0
* CF5: 20 pF: M5C's 0.3 pF gate-drain overlap pulls VBPC towards the quiet VS2 (F5).
XCF5  VBPC VDD  cap_cmim w=115u l=115u
XRF6  NPX  VBPX VDD rppd w=0.5u l=385u b=0
XCF6  VBPX VDD  cap_cmim w=57.7u l=57.7u
XRF7  NK   VBK  VSS rppd w=0.5u l=385u b=0
XCF7  VBK  VSS  cap_cmim w=57.7u l=57.7u
* VBF: the follower's source line, a line of its own from MP0 (not VBP: M7's gate-drain overlap
* would put OUT on M5's gate). CF8 20 pF: that overlap pulls VBF towards the quiet OUT; with 5 pF
* VBF lagged VDD by 1.2 % and psrr lost 2 dB (notes F21).
XRF8  NP   VBF  VDD rppd w=0.5u l=385u b=0
XCF8  VBF  VDD  cap_cmim w=115u l=115u
* VBFC: the gate line of the follower's cascode M7C (R28), a line of its own, VDD-referenced.
* MN4, MN4C: one 10 um finger of MN0, 25 uA into MPF, cascoded as MN1..MN3.
XMN4  N4C  NB0  VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMN4C NFC  IREF N4C VSS sg13_hv_nmos w=10u l=0.45u ng=1
* MPF: L = 0.5 um as M7C, so their Vth track; 1 um, dense, so Vsg = M7C's Vsg plus M7's Vdsat plus
* 0.15-0.21 V (five corners): M7 stays saturated, M7C keeps OUT's swing.
XMPF  NFC  NFC  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* RF9, CF9: 200 kOhm and 5 pF to VDD, as the other PMOS lines (M7C's gate-drain overlap is
* screened by M7's r_o, so 5 pF suffices here).
XRF9  NFC  VBFC VDD rppd w=0.5u l=385u b=0
XCF9  VBFC VDD  cap_cmim w=57.7u l=57.7u
.ends tia_bias
