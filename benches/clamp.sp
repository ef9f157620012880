* jortia clamp: input overload (design review R13). 1 mA for 1 us into IN from rest through the PD
* model (1 ns edges, 1 us wide at half height), trim code 8. Prints vin_max_v (highest v(IN)),
* vin_margin_v (VDD - vin_max_v), vin_min_v (lowest v(IN), during and after the current),
* vin_rest_v, in_settle_us (time after the current stops until IN stays within 10 mV of its rest;
* 1000 if it is not back by the end of the run),
* and, from a copy of tia_clamp held at IN's and VBN's rest voltages, clamp_rest_na (its current
* from IN at rest) and clamp_cap_ff (its capacitance at IN at rest, 10 MHz).
.include ../circuits/jortia.sp
.include fixture.inc
IOVL 0 pd pwl(0 0 1u 0 1.001u 1m 2u 1m 2.001u 0)
* copy of the clamp at the rest point of the one in XDUT: its IN pin follows v(in) through EIN
* and VIR (which measures its current), its VBN pin follows the bias line.
EIN  inr0 0 in 0 1
VIR  inr0 inr dc 0 ac 0
EBN  bnr 0 xdut.vbn 0 1
Xcopy inr bnr vdd 0 tia_clamp
.control
save v(in) v(vdd) i(vir)
* 100 us, with steps of at most 20 ns (finer at the pwl's corners): the servo, which sets IN's
* rest, has time to bring IN back after the overload
tran 0.5n 100u 0 20n
meas tran vrest find v(in) at=0.999u
meas tran irest find i(vir) at=0.999u
meas tran vmax max v(in) from=1u to=100u
meas tran vmin min v(in) from=1u to=100u
meas tran vdd0 find v(vdd) at=0.999u
let dev = abs(v(in) - vrest)
meas tran devend find dev at=100u
meas tran tout when dev=0.01 cross=last
let settle = (tout - 2.001u)/1u
if devend > 0.01
  let settle = 1e3
end
let margin = vdd0 - vmax
let restna = irest/1n
echo "vin_margin_v = $&margin"
echo "vin_max_v = $&vmax"
echo "vin_min_v = $&vmin"
echo "vin_rest_v = $&vrest"
echo "in_settle_us = $&settle"
echo "clamp_rest_na = $&restna"
* the copy's capacitance at rest: 1 V of ac on its IN pin alone, the PD source quiet
alter @ipd[acmag] = 0
alter @vir[acmag] = 1
ac lin 1 10meg 10meg
let cff = abs(imag(i(vir)))/(2*pi*10e6)/1f
echo "clamp_cap_ff = $&cff"
.endc
.end
