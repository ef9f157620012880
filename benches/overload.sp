* jortia overload: one strong return (R12). An 800 uA, 5 ns return (1 ns edges; 4 pC, ten times
* full scale) at 1 us, and a 40 uA, 5 ns probe pulse 10 us after it, against the same probe at rest;
* trim code 8. Two transients from rest: the probe alone at 11 us; the return at 1 us, then the probe.
* Prints ovl_err_pct (|probe peak / rest peak - 1| in %), probe_rest_mv, in_max_v (IN's highest in
* the return), vs2_pre_mv (VS2 against its rest just before the probe).
* Time steps: at most 10 ns, and every 0.1 ns or less in the 40 ns around the probe (VBRK's corners).
.include ../circuits/jortia.sp
.include fixture.inc
IRET   0 pd pwl(0 0 1 0)
IPULSE 0 pd pwl(0 0 11u 0 11.001u 40u 11.005u 40u 11.006u 0)
VBRK   brk 0 pulse(0 0 10.99u 0.1n 0.1n 0 0.2n 200)
RBRK   brk 0 1k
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
.endc
.end
