* tia_trim: the trim switches' gate levels of jortia (R17). A set TRIM pin sits at VDD (up to 3.6 V);
* the switches of tia_cfb are L = 0.45 um, rated by the HV card at 3.0 V (safe operating area), so
* each gate Gb comes from TRIMb through a resistor and is held by three NMOS diodes in series at
* 2.46-2.76 V over the five corners (plain ngspice operating point). No MOS gate sits on a TRIM pin:
* a gate there would see 3.6 V to its bulk. A clear bit (TRIMb = VSS) leaves Gb at VSS through the
* resistor: the switch is off.
.subckt tia_trim TRIM0 TRIM1 TRIM2 TRIM3 G0 G1 G2 G3 VSS
* RT: ~100 kOhm: 7-13 uA into the diodes from a 3.3-3.6 V pin (50 uA for code 15 at fast_hot), only
* while set; the switch gate is a few fF, so Gb follows a pin edge within ~1 us (a static setting).
XRT0 TRIM0 G0 VSS rppd w=0.5u l=192u b=0
XRT1 TRIM1 G1 VSS rppd w=0.5u l=192u b=0
XRT2 TRIM2 G2 VSS rppd w=0.5u l=192u b=0
XRT3 TRIM3 G3 VSS rppd w=0.5u l=192u b=0
* MD: three diode-connected NMOS from Gb to VSS, each ~0.8-1.0 V at a few uA (W/L = 10, weak to
* moderate inversion), so that Gb stays under 3.0 V at 3.6 V (2.69 V) and over 2.4 V at 3.0 V; the
* trim constants and the top's benches see the switches at this level. L = 1 um: the rated length.
XMD0A G0 G0 D0A VSS sg13_hv_nmos w=10u l=1u ng=2
XMD0B D0A D0A D0B VSS sg13_hv_nmos w=10u l=1u ng=2
XMD0C D0B D0B VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMD1A G1 G1 D1A VSS sg13_hv_nmos w=10u l=1u ng=2
XMD1B D1A D1A D1B VSS sg13_hv_nmos w=10u l=1u ng=2
XMD1C D1B D1B VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMD2A G2 G2 D2A VSS sg13_hv_nmos w=10u l=1u ng=2
XMD2B D2A D2A D2B VSS sg13_hv_nmos w=10u l=1u ng=2
XMD2C D2B D2B VSS VSS sg13_hv_nmos w=10u l=1u ng=2
XMD3A G3 G3 D3A VSS sg13_hv_nmos w=10u l=1u ng=2
XMD3B D3A D3A D3B VSS sg13_hv_nmos w=10u l=1u ng=2
XMD3C D3B D3B VSS VSS sg13_hv_nmos w=10u l=1u ng=2
.ends tia_trim
