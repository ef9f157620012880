* tia_bias: bias mirror of jortia from the 50 uA bench reference into IREF. Every gate line leaves
* through an RC low-pass (0.16 MHz, R5) to its own rail (PMOS lines to VDD, R9); nothing self-biased.
.subckt tia_bias IREF VBN VBNC VBNC1 VBP VBPC VBPX VDD VSS
* MN0: reference diode, 20 um at 50 uA (~0.74 V). MN0T: a second diode, lifts IREF to ~1.6 V for the cascodes.
XMN0T IREF IREF NB0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN0  NB0  NB0  VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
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
* MPN, MPN1: mirror the PMOS diode into the NMOS cascode references.
XMPN  NNC NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
XMPN1 NC1 NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
* MNC: narrow diode for VBNC (~0.98 V): M7's drain at ~0.2 V, just past its Vdsat.
XMNC  NNC NNC VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1
* MC1: narrow diode, strong inversion, ~1.41 V for M1C: M1's drain ~0.54 V, room for X to fall ~0.4 V.
XMC1  NC1 NC1 VSS VSS sg13_hv_nmos w=1.3u l=1u ng=1
* Gate filters: 200 kOhm rppd with 5 pF cap_cmim, 0.16 MHz; the PMOS lines' resistors over an
* n-well on VDD (body VDD), so their parasitic follows VDD too (F5).
XRF1  NB0  VBN  VSS rppd w=0.5u l=385u b=0
XCF1  VBN  VSS  cap_cmim w=57.7u l=57.7u
XRF2  NNC  VBNC VSS rppd w=0.5u l=385u b=0
XCF2  VBNC VSS  cap_cmim w=57.7u l=57.7u
XRF3  NC1  VBNC1 VSS rppd w=0.5u l=385u b=0
XCF3  VBNC1 VSS cap_cmim w=57.7u l=57.7u
XRF4  NP   VBP  VDD rppd w=0.5u l=385u b=0
XCF4  VBP  VDD  cap_cmim w=57.7u l=57.7u
XRF5  NPC  VBPC VDD rppd w=0.5u l=385u b=0
* CF5: 20 pF: M5C's 0.3 pF gate-drain overlap pulls VBPC towards the quiet VS2 (F5).
XCF5  VBPC VDD  cap_cmim w=115u l=115u
XRF6  NPX  VBPX VDD rppd w=0.5u l=385u b=0
XCF6  VBPX VDD  cap_cmim w=57.7u l=57.7u
.ends tia_bias
