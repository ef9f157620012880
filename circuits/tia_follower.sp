* tia_follower: output source follower of jortia. M6 in an isolated p-well, bulk on OUT (A_f 0.98, R1);
* M7 + M7C a low-Vdsat cascoded sink of ~0.7 mA. As built (tt): gm6 7.2 mS (0.8 GHz into 1.4 pF).
.subckt tia_follower OUT1 OUT VBN VBNC VDD VSS
* M6: L = 1 um for gm6*r_o6 >= 40 (supply via its drain, R9); 480 um keeps Vgs6 ~0.76 V so OUT
* stays above the sink's ~0.3 V at the lowest OUT1 (fast_cold).
XM6   VDD OUT1 OUT OUT sg13_hv_nmos w=480u l=1u ng=48
* ISO6: M6's isolated p-well (on OUT) in a deep n-well (on VDD): the two junctions it adds.
XISO6 OUT VDD VSS isolbox w=40u l=30u
* M7C: cascode of the sink; wide for a low Vdsat, so OUT may sit at 0.3-0.55 V.
XM7C  OUT VBNC N7 VSS sg13_hv_nmos w=400u l=0.45u ng=40
* M7: 17x the 50 uA bias diode, same L: ~0.7 mA at a low overdrive.
XM7   N7  VBN  VSS VSS sg13_hv_nmos w=340u l=0.45u ng=34
.ends tia_follower
