* tia_bias: bias mirror of jortia, fed from the 50 uA bench reference into IREF.
* Every gate line leaves through an RC low-pass to its own rail (corner ~0.16 MHz, R5): NMOS
* lines to VSS, PMOS lines to VDD (a PMOS gate filtered to VSS would put supply on OUT1, R9).
* Nothing here is self-biased: with IREF off, every line rests at its rail.
.subckt tia_bias IREF VBN VBNC VBNC1 VBP VBPC VBPX VDD VSS
* MN0: the reference diode, 20 um at 50 uA (NB0 ~ 0.74 V); the follower's sink (340 um) mirrors it
* 1:17. MN0T: a second diode on top, so that IREF (~1.6 V) can bias the mirrors' cascodes.
XMN0T IREF IREF NB0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN0  NB0  NB0  VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* MN1..MN3: 50 uA each into the PMOS diodes, cascoded by MN1C..MN3C (gates on IREF) so that their
* drains sit at MN0's 0.74 V: without them, channel-length modulation let VDD set these currents
* (~10 uA/V), which the ~1:25 mirror into M5 put on OUT1 as ~0.3 V/V (supply rejection, R9).
XMN1  N1C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN1C NP   IREF N1C VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN2  N2C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN2C NPC  IREF N2C VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN3  N3C  NB0 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMN3C NPX  IREF N3C VSS sg13_hv_nmos w=20u l=0.45u ng=2
* MP0: PMOS diode, 52 um / 2 um at 50 uA (M5 = 1200 um / 2 um: 1:23 gives I_SS ~ 1.15 mA).
XMP0  NP  NP  VDD VDD sg13_hv_pmos w=52u l=2u ng=2
* MPC: narrow PMOS diode (low-voltage cascode line VBPC for M5C): its Vsg exceeds M5C's by M5's
* Vdsat plus ~0.1 V, the least margin at which M5's r_o (L = 2 um) still holds r_out at VS2 (CF
* band); less margin returns headroom to the 80 uA pulse at slow_cold (R3).
XMPC  NPC NPC VDD VDD sg13_hv_pmos w=4.3u l=0.6u ng=1
* MPX + RSXB: replica of the input stage's degenerated load at 1:22 (120 um/5.45 um, 0.5 k*22).
XMPXD NPX NPX NSXB VDD sg13_hv_pmos w=5.45u l=1u ng=1
XRSXB VDD NSXB VSS rppd w=0.5u l=21u b=0
* MPN, MPN1: mirror the PMOS diode into the NMOS cascode references.
XMPN  NNC NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
XMPN1 NC1 NP VDD VDD sg13_hv_pmos w=52u l=2u ng=2
* MNC: narrow NMOS diode for M7C's gate (low-voltage cascode over M7): VBNC ~0.98 V puts M7's
* drain at ~0.2 V, just past its Vdsat.
XMNC  NNC NNC VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=1
* MC1: narrow NMOS diode in strong inversion: ~1.41 V for M1C's gate, so M1's drain sits ~0.54 V
* (Vdsat1 ~0.2 V plus margin) and X may fall ~0.4 V in a pulse without pushing M1C into triode.
XMC1  NC1 NC1 VSS VSS sg13_hv_nmos w=1.3u l=1u ng=1
* Gate filters: 200 kOhm rppd (0.5 um x 385 um) with 5 pF cap_cmim: corner 0.16 MHz; the top
* plate on the line, the bottom plate (with its substrate parasitic) on the rail. The PMOS lines'
* resistors lie over an n-well on VDD (body terminal VDD), so that their own parasitic capacitance
* also goes to the rail that the line follows: to VSS it let VBP lag VDD by ~0.3 %, which gm5
* turned into ~17 uA/V on OUT1 (supply rejection).
XRF1  NB0  VBN  VSS rppd w=0.5u l=385u b=0
XCF1  VBN  VSS  cap_cmim w=57.7u l=57.7u
XRF2  NNC  VBNC VSS rppd w=0.5u l=385u b=0
XCF2  VBNC VSS  cap_cmim w=57.7u l=57.7u
XRF3  NC1  VBNC1 VSS rppd w=0.5u l=385u b=0
XCF3  VBNC1 VSS cap_cmim w=57.7u l=57.7u
XRF4  NP   VBP  VDD rppd w=0.5u l=385u b=0
XCF4  VBP  VDD  cap_cmim w=57.7u l=57.7u
XRF5  NPC  VBPC VDD rppd w=0.5u l=385u b=0
* CF5: 20 pF, four times the others: M5C's 0.3 pF of gate-drain overlap pulls VBPC towards the
* quiet VS2, and VBPC must follow VDD at 1 MHz (supply rejection).
XCF5  VBPC VDD  cap_cmim w=115u l=115u
XRF6  NPX  VBPX VDD rppd w=0.5u l=385u b=0
XCF6  VBPX VDD  cap_cmim w=57.7u l=57.7u
.ends tia_bias
