* jortia: an example deck for an integrator, the Verilog-A model (ngspice -b example.sp, from model/).
* The model: model/jortia.va compiled by `make model` (build/model/jortia.osdi), with the committed card of
* the typical corner (cards/jortia_tt.mod, 27 C and 3.3 V, written by `make cards`). It is linear about
* that corner's operating point: gain, bandwidth and noise, and pulses well inside the linear range.
.include cards/jortia_tt.mod
.temp 27
* The macro, ports as the top cell: IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS.
NTIA in out iref t0 t1 t2 t3 vdd 0 jortia_tt
VDD  vdd 0 3.3
IREF vdd iref 50u
* Photodiode (the specification's model): current into IN through 0.5 pF to VSS and 25 Ohm; ac 1 for
* Z_T, and a 40 uA, 5 ns pulse with 1 ns edges at 50 ns for the transient.
IPD  0 pd dc 0 ac 1 pwl(0 0 50n 0 51n 40u 55n 40u 56n 0)
CPD  pd 0 0.5p
RPD  pd in 25
* The ADC's 1 pF sampling load.
CL   out 0 1p
* Trim code 7 (TRIM2..0 = VDD), the production trim's code at tt; a part takes its own fuses' code.
VT0  t0 0 3.3
VT1  t1 0 3.3
VT2  t2 0 3.3
VT3  t3 0 0
.control
pre_osdi ../build/model/jortia.osdi
ac dec 40 10k 1g
meas ac zt10 find vm(out) at=10meg
let zt10k = zt10/1e3
echo "zt10_kohm = $&zt10k"
tran 0.1n 0.15u 0 0.1n
meas tran base find v(out) at=49n
meas tran top max v(out) from=50n to=80n
let peak = (top - base)/40u/1e3
echo "pulse_peak_kohm = $&peak"
.endc
.end
