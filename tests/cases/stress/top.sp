* Test input of tests/test_stress.py: a top cell of hierarchy only, as circuits/jortia.sp, over the
* two leaf cells of cells.spice, one of them twice, and a cell from a file it includes.
.include wells.sp
.subckt top IN OUT VDD VSS
Xa  IN  MID VDD VSS leaf_sch
Xb  MID IN  VDD VSS leaf_sch
Xg2 MID VS2 OUT VDD VSS leaf_ext
Xw  VS2 VSS wells
.ends top
