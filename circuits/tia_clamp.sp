* tia_clamp: input clamp of jortia (design review R13). Holds IN between VSS and VDD when the
* photodiode overloads it (1 mA for 1 us: IN <= 2.35 V); off at rest (< 1 nA, ~36 fF at IN).
.subckt tia_clamp IN VBN VDD VSS
* MCP: PMOS IN -> VSS, gate on VBN (0.62-0.84 V), well on VDD: at rest Vsg ~ 50 mV, ~1 V under
* its body-raised threshold. 110/0.5 um: 1 mA at IN ~2.2-2.35 V (>= 0.65 V under VDD), ~36 fF. L = 0.5
* um, the rated length: its gate sits ~3.0 V under its well at 3.6 V (2.99 V at fast_hot, R17).
XMCP  VSS VBN IN  VDD sg13_hv_pmos w=110u l=0.5u ng=10
* MCN: NMOS IN -> VSS, gate and source on VSS: off at rest (Vgs = 0), it conducts once IN is a
* threshold below VSS: 10 um holds -1 mA at IN ~ -1.1 V for ~5 fF at IN.
XMCN  IN  VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
.ends tia_clamp
