* Test input of tests/test_stress.py: a cell that top.sp includes, of kit diodes only (no MOS).
.subckt wells VS2 VSS
XJ1 VS2 VSS ddnwpsub w=34.97u l=27.64u
.ends wells
