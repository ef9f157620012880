* jortia next_shot (review R25): the next shot's gain. A LIDAR fires every few us, so the next
* returns arrive on the tail of the last pulse. One 80 uA, 5 ns pulse (1 ns edges, full scale) at
* 1 us, then 40 uA, 5 ns probes 1, 2 and 5 us after the pulse's start, each against the same probe
* at rest (the same train with no pulse, in this run: a probe and its rest twin share their time, so
* the train's own disturbance is in both); trim code 8.
* Prints next_shot_pct, the larger |probe peak / rest peak - 1| of the probes at 2 and 5 us, in %;
* not judged: ns_1us_pct (the probe at 1 us), ns_2us_pct and ns_5us_pct (signed), vs2_2us_mv (VS2 against its
* rest just before the probe at 2 us) and mkp_rest_ua (the keeper MKP's drain current at the
* operating point).
* Time steps: at most 2 ns; the sources' corners are breakpoints.
.include ../circuits/jortia.sp
.include fixture.inc
IPULSE 0 pd pwl(0 0 1 0)
ITRAIN 0 pd pwl(0 0 2u 0 2.001u 40u 2.005u 40u 2.006u 0 3u 0 3.001u 40u 3.005u 40u 3.006u 0
+ 6u 0 6.001u 40u 6.005u 40u 6.006u 0)
.control
op
let mkp = 1e6*abs(@n.xdut.xkeep.xmkp.nsg13_hv_pmos[ids])
set mkps = "$&mkp"
save v(out) v(xdut.vs2)
* 1: the train at rest
tran 0.5n 6.05u 0 2n
meas tran b1 find v(out) at=1.999u
meas tran p1 max v(out) from=2u to=2.03u
meas tran b2 find v(out) at=2.999u
meas tran p2 max v(out) from=3u to=3.03u
meas tran v2r find v(xdut.vs2) at=2.999u
meas tran b5 find v(out) at=5.999u
meas tran p5 max v(out) from=6u to=6.03u
let g = p1 - b1
set g1s = "$&g"
let g = p2 - b2
set g2s = "$&g"
let g = p5 - b5
set g5s = "$&g"
set v2rs = "$&v2r"
* 2: the 80 uA pulse at 1 us, then the same train
alter @ipulse[pwl] = [ 0 0 1u 0 1.001u 80u 1.005u 80u 1.006u 0 ]
tran 0.5n 6.05u 0 2n
meas tran b1 find v(out) at=1.999u
meas tran p1 max v(out) from=2u to=2.03u
meas tran b2 find v(out) at=2.999u
meas tran p2 max v(out) from=3u to=3.03u
meas tran v2 find v(xdut.vs2) at=2.999u
meas tran b5 find v(out) at=5.999u
meas tran p5 max v(out) from=6u to=6.03u
let e1 = 100*((p1 - b1)/$g1s - 1)
let e2 = 100*((p2 - b2)/$g2s - 1)
let e5 = 100*((p5 - b5)/$g5s - 1)
let ens = abs(e2)
if abs(e5) > ens
  let ens = abs(e5)
end
let vpre = 1e3*(v2 - $v2rs)
echo "next_shot_pct = $&ens"
echo "ns_1us_pct = $&e1"
echo "ns_2us_pct = $&e2"
echo "ns_5us_pct = $&e5"
echo "vs2_2us_mv = $&vpre"
echo "mkp_rest_ua = $mkps"
.endc
.end
