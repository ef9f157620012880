* jortia overload: one strong return (R12). An 800 uA, 5 ns return (1 ns edges; 4 pC, ten times
* full scale) at 1 us, and a 40 uA, 5 ns probe pulse 10 us after it, against the same probe at rest;
* trim code 8. Two transients from rest: the probe alone at 11 us; the return at 1 us, then the probe.
* Prints ovl_err_pct (|probe peak / rest peak - 1| in %), probe_rest_mv, in_max_v (IN's highest in
* the return), vs2_pre_mv (VS2 against its rest just before the probe); then ovl_window_err_pct (R19:
* the worst probe of a train 2 to 20 us after the return).
* Time steps: at most 10 ns, and every 0.1 ns or less in the 40 ns around the probe (VBRK's corners).
.include ../circuits/jortia.sp
.include fixture.inc
IRET   0 pd pwl(0 0 1 0)
IPULSE 0 pd pwl(0 0 11u 0 11.001u 40u 11.005u 40u 11.006u 0)
VBRK   brk 0 pulse(0 0 10.99u 0.1n 0.1n 0 0.2n 200)
RBRK   brk 0 1k
* the window's probe train (zero until alter) and its time-step corners
ITRAIN 0 pd pwl(0 0 1 0)
VBRK2  brk2 0 pwl(0 0 2.996e-06 0 2.9961e-06 0 3.036e-06 0 3.0361e-06 0 3.496e-06 0 3.4961e-06 0 3.536e-06 0 3.5361e-06 0 3.996e-06 0 3.9961e-06 0 4.036e-06 0 4.0361e-06 0 4.996e-06 0 4.9961e-06 0 5.036e-06 0 5.0361e-06 0 5.996e-06 0 5.9961e-06 0 6.036e-06 0 6.0361e-06 0 6.996e-06 0 6.9961e-06 0 7.036e-06 0 7.0361e-06 0 8.996e-06 0 8.9961e-06 0 9.036e-06 0 9.0361e-06 0 1.0996e-05 0 1.09961e-05 0 1.1036e-05 0 1.10361e-05 0 1.4996e-05 0 1.49961e-05 0 1.5036e-05 0 1.50361e-05 0 2.0996e-05 0 2.09961e-05 0 2.1036e-05 0 2.10361e-05 0)
RBRK2  brk2 0 1k
.control
save v(out) v(xdut.vs2) v(in)
* 1: the probe at rest
tran 1n 11.05u 0 10n
meas tran b0 find v(out) at=10.999u
meas tran p0 max v(out) from=11u to=11.03u
meas tran vr find v(xdut.vs2) at=10.999u
let g0 = p0 - b0
set g0s = "$&g0"
set vrs = "$&vr"
* 2: the return at 1 us, the probe at 11 us
alter @iret[pwl] = [ 0 0 1u 0 1.001u 800u 1.005u 800u 1.006u 0 ]
tran 1n 11.05u 0 10n
meas tran b1 find v(out) at=10.999u
meas tran p1 max v(out) from=11u to=11.03u
meas tran v1 find v(xdut.vs2) at=10.999u
meas tran inmax max v(in) from=1u to=1.5u
let g0 = $g0s
let vr = $vrs
let err = 100*abs((p1 - b1)/g0 - 1)
let vpre = 1e3*(v1 - vr)
let g0mv = 1e3*g0
echo "probe_rest_mv = $&g0mv"
echo "ovl_err_pct = $&err"
echo "in_max_v = $&inmax"
echo "vs2_pre_mv = $&vpre"
* 3-4 (R19): a train of 40 uA probes 2, 2.5, 3, 4, 5, 6, 8, 10, 14, 20 us after the return's end (1.006 us),
* against the same train at rest; a probe and its rest twin share their time, so the train's own
* disturbance is in both.
* 3: the train at rest
alter @iret[pwl] = [ 0 0 1 0 ]
alter @ipulse[pwl] = [ 0 0 1 0 ]
alter @itrain[pwl] = [ 0 0 3.006e-06 0 3.007e-06 40u 3.011e-06 40u 3.012e-06 0 3.506e-06 0 3.507e-06 40u 3.511e-06 40u 3.512e-06 0 4.006e-06 0 4.007e-06 40u 4.011e-06 40u 4.012e-06 0 5.006e-06 0 5.007e-06 40u 5.011e-06 40u 5.012e-06 0 6.006e-06 0 6.007e-06 40u 6.011e-06 40u 6.012e-06 0 7.006e-06 0 7.007e-06 40u 7.011e-06 40u 7.012e-06 0 9.006e-06 0 9.007e-06 40u 9.011e-06 40u 9.012e-06 0 1.1006e-05 0 1.1007e-05 40u 1.1011e-05 40u 1.1012e-05 0 1.5006e-05 0 1.5007e-05 40u 1.5011e-05 40u 1.5012e-05 0 2.1006e-05 0 2.1007e-05 40u 2.1011e-05 40u 2.1012e-05 0 ]
tran 1n 2.1056e-05 0 10n
meas tran br0 find v(out) at=3.005e-06
meas tran pr0 max v(out) from=3.006e-06 to=3.036e-06
meas tran br1 find v(out) at=3.505e-06
meas tran pr1 max v(out) from=3.506e-06 to=3.536e-06
meas tran br2 find v(out) at=4.005e-06
meas tran pr2 max v(out) from=4.006e-06 to=4.036e-06
meas tran br3 find v(out) at=5.005e-06
meas tran pr3 max v(out) from=5.006e-06 to=5.036e-06
meas tran br4 find v(out) at=6.005e-06
meas tran pr4 max v(out) from=6.006e-06 to=6.036e-06
meas tran br5 find v(out) at=7.005e-06
meas tran pr5 max v(out) from=7.006e-06 to=7.036e-06
meas tran br6 find v(out) at=9.005e-06
meas tran pr6 max v(out) from=9.006e-06 to=9.036e-06
meas tran br7 find v(out) at=1.1005e-05
meas tran pr7 max v(out) from=1.1006e-05 to=1.1036e-05
meas tran br8 find v(out) at=1.5005e-05
meas tran pr8 max v(out) from=1.5006e-05 to=1.5036e-05
meas tran br9 find v(out) at=2.1005e-05
meas tran pr9 max v(out) from=2.1006e-05 to=2.1036e-05
let gri = pr0 - br0
set gr0s = "$&gri"
let gri = pr1 - br1
set gr1s = "$&gri"
let gri = pr2 - br2
set gr2s = "$&gri"
let gri = pr3 - br3
set gr3s = "$&gri"
let gri = pr4 - br4
set gr4s = "$&gri"
let gri = pr5 - br5
set gr5s = "$&gri"
let gri = pr6 - br6
set gr6s = "$&gri"
let gri = pr7 - br7
set gr7s = "$&gri"
let gri = pr8 - br8
set gr8s = "$&gri"
let gri = pr9 - br9
set gr9s = "$&gri"
* 4: the return at 1 us, then the train
alter @iret[pwl] = [ 0 0 1u 0 1.001u 800u 1.005u 800u 1.006u 0 ]
tran 1n 2.1056e-05 0 10n
meas tran bw0 find v(out) at=3.005e-06
meas tran pw0 max v(out) from=3.006e-06 to=3.036e-06
meas tran bw1 find v(out) at=3.505e-06
meas tran pw1 max v(out) from=3.506e-06 to=3.536e-06
meas tran bw2 find v(out) at=4.005e-06
meas tran pw2 max v(out) from=4.006e-06 to=4.036e-06
meas tran bw3 find v(out) at=5.005e-06
meas tran pw3 max v(out) from=5.006e-06 to=5.036e-06
meas tran bw4 find v(out) at=6.005e-06
meas tran pw4 max v(out) from=6.006e-06 to=6.036e-06
meas tran bw5 find v(out) at=7.005e-06
meas tran pw5 max v(out) from=7.006e-06 to=7.036e-06
meas tran bw6 find v(out) at=9.005e-06
meas tran pw6 max v(out) from=9.006e-06 to=9.036e-06
meas tran bw7 find v(out) at=1.1005e-05
meas tran pw7 max v(out) from=1.1006e-05 to=1.1036e-05
meas tran bw8 find v(out) at=1.5005e-05
meas tran pw8 max v(out) from=1.5006e-05 to=1.5036e-05
meas tran bw9 find v(out) at=2.1005e-05
meas tran pw9 max v(out) from=2.1006e-05 to=2.1036e-05
let ew = 0
let grv = $gr0s
let ei = 100*abs((pw0 - bw0)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr1s
let ei = 100*abs((pw1 - bw1)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr2s
let ei = 100*abs((pw2 - bw2)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr3s
let ei = 100*abs((pw3 - bw3)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr4s
let ei = 100*abs((pw4 - bw4)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr5s
let ei = 100*abs((pw5 - bw5)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr6s
let ei = 100*abs((pw6 - bw6)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr7s
let ei = 100*abs((pw7 - bw7)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr8s
let ei = 100*abs((pw8 - bw8)/grv - 1)
if ei > ew
  let ew = ei
end
let grv = $gr9s
let ei = 100*abs((pw9 - bw9)/grv - 1)
if ei > ew
  let ew = ei
end
echo "ovl_window_err_pct = $&ew"
.endc
.end
