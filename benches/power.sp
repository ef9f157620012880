* jortia power: start-up and idle power (R14). Two power-ups from zero: VDD ramps from 0 in 1 us
* and in 1 ms, and IREF (50 uA, 1 us edge) is final 20 us after VDD; each transient runs 1000 us
* (twice the startup limit) past that moment. Prints settle_us (the worse of the two: time after VDD
* and IREF are final until VS2 stays within 10 mV of its final value), settle_1us_us, settle_1ms_us,
* power_mw (VDD x the average supply current over the last microsecond of the 1 us run, IREF
* included, since IREF is fed from VDD), idd_ma and out_dc_v (OUT at the end).
.include ../circuits/jortia.sp
.include fixture.inc
.control
let vfin = @vdd[dc]
save v(out) v(xdut.vs2) i(vdd)
* 1: VDD in 1 us; IREF final at 21 us; 1000 us after that
alter @vdd[pwl] = [ 0 0 1u $&vfin ]
alter @iref[pwl] = [ 0 0 20u 0 21u 50u ]
tran 50n 1021u
meas tran iavg avg i(vdd) from=1020u to=1021u
meas tran vsf find v(xdut.vs2) at=1021u
meas tran outf find v(out) at=1021u
let dev = abs(v(xdut.vs2) - vsf)
meas tran tset when dev=0.01 fall=last
let s1 = tset*1e6 - 21
if s1 < 0
  let s1 = 0
end
let pwr = -iavg*vfin*1e3
let idd = -iavg*1e3
set s1s = "$&s1"
echo "power_mw = $&pwr"
echo "idd_ma = $&idd"
echo "out_dc_v = $&outf"
* 2: VDD in 1 ms; IREF final at 1020 us; 1000 us after that
*    (steps of at most 500 ns, as the stress bench's 1 ms ramp: the ramp moves 1.8 mV in 500 ns;
*    the default, tstep, was 100 ns)
alter @vdd[pwl] = [ 0 0 1m $&vfin ]
alter @iref[pwl] = [ 0 0 1019u 0 1020u 50u ]
tran 100n 2020u 0 500n
meas tran vsf2 find v(xdut.vs2) at=2020u
let dev2 = abs(v(xdut.vs2) - vsf2)
meas tran tset2 when dev2=0.01 fall=last
let s2 = tset2*1e6 - 1020
if s2 < 0
  let s2 = 0
end
let s1 = $s1s
let sw = s1
if s2 > sw
  let sw = s2
end
echo "settle_1us_us = $&s1"
echo "settle_1ms_us = $&s2"
echo "settle_us = $&sw"
.endc
.end
