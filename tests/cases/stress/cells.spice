* Test input of tests/test_stress.py: two leaf cells as signoff's $SIGNOFF_NETLIST holds them, one
* hand-written (schematic) and one in Magic's extracted form (per-finger devices, wiring capacitors).
* leaf_sch: schematic, one MOS a line, with a resistor and a capacitor that are not judged.
.subckt leaf_sch A B VDD VSS
XMN  N1 A  VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMP  B  N1 VDD VDD sg13_hv_pmos w=52u l=0.5u ng=2
XMDF N1 B  VSS VSS sg13_hv_nmos w=1u
XR1  VDD N1 VSS rppd w=0.5u l=21u b=0
XC1  B VSS cap_cmim w=10u l=10u
.ends leaf_sch

* leaf_ext, extracted by Magic
.subckt leaf_ext X VS2 OUT1 VDD VSS
Cw0 OUT1 n5 3.0216e-16
Cw1 VS2 net_266_05_0 8.94e-18
X0 n5 X VS2 n5 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X1 VDD X n5 VDD sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u
+ w=20u l=0.4u pre_layout=0
X2 OUT1 X VS2 VS2 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w = 20u l = 0.4u pre_layout=0
X3 VS2 X OUT1 VS2 sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.4u pre_layout=0
X4 VSS OUT1 VSS rppd l=15.2u w=4u b=0
X5 OUT1 VS2 VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.6u pre_layout=0 ; a comment
.ends leaf_ext
