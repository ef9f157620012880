* dc_path_prototype: a BEHAVIOURAL record of attempt 3 at ambient_step_5ua / overload_window (notes
* F24), not product. It is circuits/tia_servo.sp at 80149bf with these changes: the pair's outputs
* PAO and NDO moved off VC (onto a dummy node), C_INT behind RFST (NI -> NF -> C_INT), and the
* B-sources below (pasted before .ends tia_servo; subcircuit parameters ptdw=2.2u pcdw=1p pifs=10u
* prf=8k pgms=0.25u pemax=1.5 pwlo=0.3 pwhi=0.08 on the .subckt line). Run with plain ngspice on the
* extracted core at tt (probe train 2..20 us against the same train at rest). Nothing here is
* transistors: it fixes the structure that a transistor servo has to realise.
* In words: E = VS2F - VREF. BLIN is the linear PI's current (0.25 uS, +-0.375 uA) into VC -> RP ->
* C_INT. Below the window (E < -0.3 V, OLO) the integral is held (BHLD takes BLIN's current back out
* of NI) until the excursion has lasted the dwell (DW charged over ptdw, reset in 50 ns once inside
* the window; ENG); then the hold is released and, while X is on its low rail (XL) the fast path
* sinks 10 uA from NI, or while E > +0.08 V (OHI) it sources 10 uA. RFST (8 kOhm) puts the fast
* current's I*R on VC but not on C_INT's state, so the overshoot it needs to repay C2 is not stored.
RFST NI NF {prf}
* PROTOTYPE (behavioural): windowed PI + dwell-gated fast path.
VDUMA DUMA VSS 1.5
BE   E   VSS V = V(VS2F)-V(VREF)
BOLO OLO VSS V = 0.5*(1+tanh((-V(E)-{pwlo})/0.01))
BOHI OHI VSS V = 0.5*(1+tanh((V(E)-{pwhi})/0.01))
BOUT OUTW VSS V = V(OLO) + V(OHI)
BDW  VSS DW I = V(OUTW)*(1-V(DW))*{pcdw}/{ptdw} - (1-V(OUTW))*V(DW)*{pcdw}/50n
CDW  DW  VSS {pcdw}
BENG ENG VSS V = 0.5*(1+tanh((V(DW)-0.5)/0.03))
BXL  XL  VSS V = 0.5*(1+tanh((0.35-V(X))/0.02))
BXH  XH  VSS V = 0.5*(1+tanh((V(X)-V(VDD)+{pxh})/0.02))
BLIN VSS VC I = {pgms}*min(max(V(E),-{pemax}),{pemax})
BHLD NI VSS I = {pgms}*min(max(V(E),-{pemax}),{pemax})*V(OLO)*(1-V(ENG))
BFST VSS NI I = {pifs}*V(ENG)*(V(OHI)-V(XL))
.ends tia_servo
