* jortia ambient: a change of ambient light (R11). A 1 uA step of DC input current with 1 us edges,
* on and then off, and one 40 uA, 5 ns probe pulse (1 ns edges) 20 us after the end of each edge,
* against the same probe at rest; trim code 8. Three transients of the same length and steps: the
* probe alone at 22 us; the step on (1-2 us), probe at 22 us; from 1 uA of steady input, the step
* off (1-2 us), probe at 22 us.
* Prints amb_on_err_pct and amb_off_err_pct (|probe peak / rest peak - 1| in %), amb_err_pct (the
* larger), probe_rest_mv, and vs2_on_mv, vs2_off_mv (VS2 against its rest, just before each probe).
* Time steps: at most 10 ns, and every 0.1 ns or less in the 40 ns around each probe, where VBRK's
* corners force the steps (its value is zero; it drives only RBRK).
.include ../circuits/jortia.sp
.include fixture.inc
IAMB   0 pd pwl(0 0 1 0)
IPULSE 0 pd pwl(0 0 22u 0 22.001u 40u 22.005u 40u 22.006u 0)
VBRK   brk 0 pulse(0 0 21.99u 0.1n 0.1n 0 0.2n 200)
RBRK   brk 0 1k
.control
save v(out) v(xdut.vs2)
* 1: the probe at rest, at 22 us
tran 1n 22.05u 0 10n
meas tran b0 find v(out) at=21.999u
meas tran p0 max v(out) from=22u to=22.03u
meas tran vr find v(xdut.vs2) at=21.999u
let g0 = p0 - b0
set g0s = "$&g0"
set vrs = "$&vr"
* 2: the step on, 1 to 2 us; the probe at 22 us
alter @iamb[pwl] = [ 0 0 1u 0 2u 1u ]
tran 1n 22.05u 0 10n
meas tran b1 find v(out) at=21.999u
meas tran p1 max v(out) from=22u to=22.03u
meas tran v1 find v(xdut.vs2) at=21.999u
let g0 = $g0s
let vrest = $vrs
let eon = 100*abs((p1 - b1)/g0 - 1)
let von = 1e3*(v1 - vrest)
set eons = "$&eon"
set vons = "$&von"
* 3: from 1 uA of steady input, the step off, 1 to 2 us; the probe at 22 us
alter @iamb[pwl] = [ 0 1u 1u 1u 2u 0 ]
tran 1n 22.05u 0 10n
meas tran b2 find v(out) at=21.999u
meas tran p2 max v(out) from=22u to=22.03u
meas tran v2 find v(xdut.vs2) at=21.999u
let g0 = $g0s
let vrest = $vrs
let eon = $eons
let von = $vons
let eoff = 100*abs((p2 - b2)/g0 - 1)
let voff = 1e3*(v2 - vrest)
let emax = eon
if eoff > emax
  let emax = eoff
end
let g0mv = 1e3*g0
echo "probe_rest_mv = $&g0mv"
echo "amb_on_err_pct = $&eon"
echo "amb_off_err_pct = $&eoff"
echo "amb_err_pct = $&emax"
echo "vs2_on_mv = $&von"
echo "vs2_off_mv = $&voff"
.endc
.end
