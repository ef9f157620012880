* jortia power: VDD ramps from 0 in 1 us (power-up, the servo starts from an empty C_INT), then
* idles. Prints power_mw (VDD x the average supply current over the last microsecond, IREF
* included, since IREF is fed from VDD), out_dc_v (OUT at the end), settle_us (the last time VS2
* was more than 10 mV from its final value) and idd_ma.
.include ../circuits/jortia.sp
.include fixture.inc
.control
let vfin = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&vfin ]
save v(out) v(xdut.vs2) i(vdd)
tran 10n 500u
meas tran iavg avg i(vdd) from=499u to=500u
meas tran vsf find v(xdut.vs2) at=500u
meas tran outf find v(out) at=500u
let pwr = -iavg*vfin*1e3
let idd = -iavg*1e3
let dev = abs(v(xdut.vs2) - vsf)
meas tran tset when dev=0.01 fall=last
let tsu = tset*1e6
echo "power_mw = $&pwr"
echo "idd_ma = $&idd"
echo "out_dc_v = $&outf"
echo "settle_us = $&tsu"
.endc
.end
