* jortia ambient: a change of ambient light (R11). A 1 uA step of DC input current with 1 us edges,
* on and then off, and one 40 uA, 5 ns probe pulse (1 ns edges) 20 us after the end of each edge,
* against the same probe at rest; trim code 8. Three transients of the same length and steps: the
* probe alone at 22 us; the step on (1-2 us), probe at 22 us; from 1 uA of steady input, the step
* off (1-2 us), probe at 22 us.
* Prints amb_on_err_pct and amb_off_err_pct (|probe peak / rest peak - 1| in %), amb_err_pct (the
* larger), probe_rest_mv, and vs2_on_mv, vs2_off_mv (VS2 against its rest, just before each probe);
* then the 5 uA step (R18): amb5_on_err_pct, amb5_off_err_pct (the worst probe of a train 5 to 50 us
* after each edge) and amb5_err_pct (the larger).
* Time steps: at most 10 ns, and every 0.1 ns or less in the 40 ns around each probe, where VBRK's
* corners force the steps (its value is zero; it drives only RBRK).
.include ../circuits/jortia.sp
.include fixture.inc
IAMB   0 pd pwl(0 0 1 0)
IPULSE 0 pd pwl(0 0 22u 0 22.001u 40u 22.005u 40u 22.006u 0)
VBRK   brk 0 pulse(0 0 21.99u 0.1n 0.1n 0 0.2n 200)
RBRK   brk 0 1k
* the 5 uA cases' probe train (zero until alter) and its time-step corners
ITRAIN 0 pd pwl(0 0 1 0)
VBRK2  brk2 0 pwl(0 0 6.99e-06 0 6.9901e-06 0 7.03e-06 0 7.0301e-06 0 7.99e-06 0 7.9901e-06 0 8.03e-06 0 8.0301e-06 0 8.99e-06 0 8.9901e-06 0 9.03e-06 0 9.0301e-06 0 9.99e-06 0 9.9901e-06 0 1.003e-05 0 1.00301e-05 0 1.199e-05 0 1.19901e-05 0 1.203e-05 0 1.20301e-05 0 1.399e-05 0 1.39901e-05 0 1.403e-05 0 1.40301e-05 0 1.699e-05 0 1.69901e-05 0 1.703e-05 0 1.70301e-05 0 2.199e-05 0 2.19901e-05 0 2.203e-05 0 2.20301e-05 0 3.199e-05 0 3.19901e-05 0 3.203e-05 0 3.20301e-05 0 5.199e-05 0 5.19901e-05 0 5.203e-05 0 5.20301e-05 0)
RBRK2  brk2 0 1k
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
* 4-6: the 5 uA step (R18: the architecture's ambient range), 1 us edges, and a train of 40 uA probes
* 5, 6, 7, 8, 10, 12, 15, 20, 30, 50 us after the edge's end (2 us), against the same train at rest;
* a probe and its rest twin share their time, so the train's own disturbance is in both.
* 4: the train at rest
alter @iamb[pwl] = [ 0 0 1 0 ]
alter @ipulse[pwl] = [ 0 0 1 0 ]
alter @itrain[pwl] = [ 0 0 7e-06 0 7.001e-06 40u 7.005e-06 40u 7.006e-06 0 8e-06 0 8.001e-06 40u 8.005e-06 40u 8.006e-06 0 9e-06 0 9.001e-06 40u 9.005e-06 40u 9.006e-06 0 1e-05 0 1.0001e-05 40u 1.0005e-05 40u 1.0006e-05 0 1.2e-05 0 1.2001e-05 40u 1.2005e-05 40u 1.2006e-05 0 1.4e-05 0 1.4001e-05 40u 1.4005e-05 40u 1.4006e-05 0 1.7e-05 0 1.7001e-05 40u 1.7005e-05 40u 1.7006e-05 0 2.2e-05 0 2.2001e-05 40u 2.2005e-05 40u 2.2006e-05 0 3.2e-05 0 3.2001e-05 40u 3.2005e-05 40u 3.2006e-05 0 5.2e-05 0 5.2001e-05 40u 5.2005e-05 40u 5.2006e-05 0 ]
tran 1n 5.205e-05 0 10n
meas tran br0 find v(out) at=6.999e-06
meas tran pr0 max v(out) from=7e-06 to=7.03e-06
meas tran br1 find v(out) at=7.999e-06
meas tran pr1 max v(out) from=8e-06 to=8.03e-06
meas tran br2 find v(out) at=8.999e-06
meas tran pr2 max v(out) from=9e-06 to=9.03e-06
meas tran br3 find v(out) at=9.999e-06
meas tran pr3 max v(out) from=1e-05 to=1.003e-05
meas tran br4 find v(out) at=1.1999e-05
meas tran pr4 max v(out) from=1.2e-05 to=1.203e-05
meas tran br5 find v(out) at=1.3999e-05
meas tran pr5 max v(out) from=1.4e-05 to=1.403e-05
meas tran br6 find v(out) at=1.6999e-05
meas tran pr6 max v(out) from=1.7e-05 to=1.703e-05
meas tran br7 find v(out) at=2.1999e-05
meas tran pr7 max v(out) from=2.2e-05 to=2.203e-05
meas tran br8 find v(out) at=3.1999e-05
meas tran pr8 max v(out) from=3.2e-05 to=3.203e-05
meas tran br9 find v(out) at=5.1999e-05
meas tran pr9 max v(out) from=5.2e-05 to=5.203e-05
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
* 5: the step on, 1 to 2 us
alter @iamb[pwl] = [ 0 0 1u 0 2u 5u ]
tran 1n 5.205e-05 0 10n
meas tran bn0 find v(out) at=6.999e-06
meas tran pn0 max v(out) from=7e-06 to=7.03e-06
meas tran bn1 find v(out) at=7.999e-06
meas tran pn1 max v(out) from=8e-06 to=8.03e-06
meas tran bn2 find v(out) at=8.999e-06
meas tran pn2 max v(out) from=9e-06 to=9.03e-06
meas tran bn3 find v(out) at=9.999e-06
meas tran pn3 max v(out) from=1e-05 to=1.003e-05
meas tran bn4 find v(out) at=1.1999e-05
meas tran pn4 max v(out) from=1.2e-05 to=1.203e-05
meas tran bn5 find v(out) at=1.3999e-05
meas tran pn5 max v(out) from=1.4e-05 to=1.403e-05
meas tran bn6 find v(out) at=1.6999e-05
meas tran pn6 max v(out) from=1.7e-05 to=1.703e-05
meas tran bn7 find v(out) at=2.1999e-05
meas tran pn7 max v(out) from=2.2e-05 to=2.203e-05
meas tran bn8 find v(out) at=3.1999e-05
meas tran pn8 max v(out) from=3.2e-05 to=3.203e-05
meas tran bn9 find v(out) at=5.1999e-05
meas tran pn9 max v(out) from=5.2e-05 to=5.203e-05
let en = 0
let grv = $gr0s
let ei = 100*abs((pn0 - bn0)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr1s
let ei = 100*abs((pn1 - bn1)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr2s
let ei = 100*abs((pn2 - bn2)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr3s
let ei = 100*abs((pn3 - bn3)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr4s
let ei = 100*abs((pn4 - bn4)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr5s
let ei = 100*abs((pn5 - bn5)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr6s
let ei = 100*abs((pn6 - bn6)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr7s
let ei = 100*abs((pn7 - bn7)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr8s
let ei = 100*abs((pn8 - bn8)/grv - 1)
if ei > en
  let en = ei
end
let grv = $gr9s
let ei = 100*abs((pn9 - bn9)/grv - 1)
if ei > en
  let en = ei
end
set ens = "$&en"
* 6: from 5 uA of steady input, the step off, 1 to 2 us
alter @iamb[pwl] = [ 0 5u 1u 5u 2u 0 ]
tran 1n 5.205e-05 0 10n
meas tran bf0 find v(out) at=6.999e-06
meas tran pf0 max v(out) from=7e-06 to=7.03e-06
meas tran bf1 find v(out) at=7.999e-06
meas tran pf1 max v(out) from=8e-06 to=8.03e-06
meas tran bf2 find v(out) at=8.999e-06
meas tran pf2 max v(out) from=9e-06 to=9.03e-06
meas tran bf3 find v(out) at=9.999e-06
meas tran pf3 max v(out) from=1e-05 to=1.003e-05
meas tran bf4 find v(out) at=1.1999e-05
meas tran pf4 max v(out) from=1.2e-05 to=1.203e-05
meas tran bf5 find v(out) at=1.3999e-05
meas tran pf5 max v(out) from=1.4e-05 to=1.403e-05
meas tran bf6 find v(out) at=1.6999e-05
meas tran pf6 max v(out) from=1.7e-05 to=1.703e-05
meas tran bf7 find v(out) at=2.1999e-05
meas tran pf7 max v(out) from=2.2e-05 to=2.203e-05
meas tran bf8 find v(out) at=3.1999e-05
meas tran pf8 max v(out) from=3.2e-05 to=3.203e-05
meas tran bf9 find v(out) at=5.1999e-05
meas tran pf9 max v(out) from=5.2e-05 to=5.203e-05
let ef = 0
let grv = $gr0s
let ei = 100*abs((pf0 - bf0)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr1s
let ei = 100*abs((pf1 - bf1)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr2s
let ei = 100*abs((pf2 - bf2)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr3s
let ei = 100*abs((pf3 - bf3)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr4s
let ei = 100*abs((pf4 - bf4)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr5s
let ei = 100*abs((pf5 - bf5)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr6s
let ei = 100*abs((pf6 - bf6)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr7s
let ei = 100*abs((pf7 - bf7)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr8s
let ei = 100*abs((pf8 - bf8)/grv - 1)
if ei > ef
  let ef = ei
end
let grv = $gr9s
let ei = 100*abs((pf9 - bf9)/grv - 1)
if ei > ef
  let ef = ei
end
set efs = "$&ef"
let en = $ens
let ef = $efs
let e5 = en
if ef > e5
  let e5 = ef
end
echo "amb5_on_err_pct = $&en"
echo "amb5_off_err_pct = $&ef"
echo "amb5_err_pct = $&e5"
.endc
.end
