* jortia bench sources and loads, as the specification's "How each row is measured" defines them:
* photodiode model = ideal current source into a node with 0.5 pF to VSS and 25 Ohm to IN
* (current flows into IN); OUT carries the 1 pF ADC sampling load; IREF is 50 uA from an ideal
* source; trim code 8 (TRIM3 = VDD) unless the deck alters VT0..VT3. Nodes: in out iref t0..t3 vdd.
VDD  vdd 0 {vdd}
IREF vdd iref 50u
IPD  0 pd dc 0 ac 1
CPD  pd 0 0.5p
RPD  pd in 25
CL   out 0 1p
VT0  t0 0 0
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 {vdd}
