* jortia cfb_ratio: the C1/C2 ratio of the trim array tia_cfb alone, at codes 0, 8 and 15.
* VS2 driven with 1 V AC at its operating point (VDD - 0.5 V), IN held at AC ground (0.8 V, its DC
* level): C2's current flows into VIN, C1's (with VS2's parasitics to VSS) is the rest of VS's.
* ratio = C1/C2 = Im(i_VS - i_C2)/Im(i_C2) at 10 MHz, inside the capacitive-feedback band, where
* R_z and the switches' R_on leave the branch capacitive. One instance a code; TRIM = 1 is VDD.
* Prints: ratio_c0, ratio_c8, ratio_c15, c2_pf (C2), step_pct (one code of Z_T at mid code, %).
.include ../circuits/tia_cfb.sp
VDD vdd 0 {vdd}
VS0  vs0  0 dc {vdd-0.5} ac 1
VI0  in0  0 dc 0.8
X0   in0  vs0  0   0   0   0   0 tia_cfb
VS8  vs8  0 dc {vdd-0.5} ac 1
VI8  in8  0 dc 0.8
X8   in8  vs8  0   0   0   vdd 0 tia_cfb
VS15 vs15 0 dc {vdd-0.5} ac 1
VI15 in15 0 dc 0.8
X15  in15 vs15 vdd vdd vdd vdd 0 tia_cfb
.control
ac lin 1 10meg 10meg
* i(VS) flows into its + node: the source delivers -i(VS); C2's current enters VI's + node.
let c2_0 = imag(i(vi0))
let c2_8 = imag(i(vi8))
let c2_15 = imag(i(vi15))
let r0 = (imag(-i(vs0)) - c2_0)/c2_0
let r8 = (imag(-i(vs8)) - c2_8)/c2_8
let r15 = (imag(-i(vs15)) - c2_15)/c2_15
let c2pf = c2_8/(2*pi*10e6)*1e12
let step = (r15 - r0)/15/(1 + r8)*100
echo "ratio_c0 = $&r0"
echo "ratio_c8 = $&r8"
echo "ratio_c15 = $&r15"
echo "c2_pf = $&c2pf"
echo "step_pct = $&step"
.endc
.end
