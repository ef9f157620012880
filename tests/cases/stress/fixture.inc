* Test input of tests/test_stress.py: a bench fixture as benches/fixture.inc, its sources and the
* top cell's instance.
VDD  vdd 0 {vdd}
IPD  0 in dc 0 ac 1
CL   out 0 1p
XDUT in out vdd 0 top
