* jortia: capacitive-feedback transimpedance amplifier, top cell (hierarchy only).
* Z_T = A_f*(1 + C1/C2)*R2 at OUT; trimmed to 5.0 kOhm at 10 MHz by TRIM3..0 (binary C1 code,
* 1 = VDD adds the unit). Ports in the architecture's SPICE order. Xwells: the n-well junctions
* that no netlist of the blocks holds (circuits/tia_wells.sp, a stand-in: signoff/pending). Xtrim
* limits the TRIM pins' VDD level to the switches' gates G0..G3 (tia_cfb's TRIM ports; R17); Xkeep
* holds M2 within its rating when X rails in an overload's recovery (R17).
.include tia_wells.sp
.subckt jortia IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
Xbias  IREF VBN VBNC1 VBP VBPC VBPX VBK VBF VDD VSS VBFC tia_bias
Xservo VS2 VB1 X VBN VBP VBPC VBK VDD VSS tia_servo
Xin    IN X VB1 VBNC1 VBPX VDD VSS tia_input
Xclamp IN VBN VDD VSS tia_clamp
Xg2    X VS2 OUT1 VBP VBPC VBK N5 VDD VSS tia_gain2
Xtrim  TRIM0 TRIM1 TRIM2 TRIM3 G0 G1 G2 G3 VSS tia_trim
Xcfb   IN VS2 G0 G1 G2 G3 VSS tia_cfb
Xfol   OUT1 OUT VBF VDD VSS VBFC tia_follower
Xwells VS2 N5 OUT VSS tia_wells
Xkeep  VS2 OUT1 VBPC VDD VSS tia_keep
.ends jortia
