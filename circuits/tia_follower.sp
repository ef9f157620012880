* tia_follower: output source follower of jortia. M6 in an isolated p-well with its bulk on OUT,
* so no body effect (A_f 0.98, R1); M7 + M7C a low-Vdsat cascoded sink of ~0.7 mA.
* Budget (architecture, tt 3.3 V): I7 ~ 1.0 mA, gm6/(1.4 pF) >= 1 GHz, gm6*r_o6 >= 40; as built
* (tt) I7 0.69 mA and gm6 7.2 mS (0.8 GHz into 1.4 pF): OUT1's DC fell with I_SS (R3), and the
* sink must fit under OUT at fast_cold.
.subckt tia_follower OUT1 OUT VBN VBNC VDD VSS
* M6: L = 1 um for gm6*r_o6 >= 40 (its drain on VDD couples supply as 1/(gm6*r_o6), R9);
* 480 um: gm6 ~ 7 mS at 0.7 mA, at a Vgs (~0.76 V) low enough that OUT stays above the sink's
* ~0.3 V when OUT1's DC is lowest (fast_cold: R2 -10 %).
XM6   VDD OUT1 OUT OUT sg13_hv_nmos w=480u l=1u ng=48
* ISO6: the isolated p-well of M6 (p-well on OUT, deep n-well on VDD, substrate VSS); models the
* two junctions that the isolation adds (p-well/n-well on OUT, n-well/substrate on VDD).
XISO6 OUT VDD VSS isolbox w=40u l=30u
* M7C: cascode of the sink; wide for a low Vdsat so that OUT may sit at 0.3-0.55 V.
XM7C  OUT VBNC N7 VSS sg13_hv_nmos w=400u l=0.45u ng=40
* M7: 17 x the 50 uA bias diode (20 um / 0.45 um, same L): ~0.7 mA at its low drain voltage
* (~0.2 V against the diode's 0.74 V), at a low overdrive.
XM7   N7  VBN  VSS VSS sg13_hv_nmos w=340u l=0.45u ng=34
.ends tia_follower
