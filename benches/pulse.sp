* jortia pulse: one circuit, 5 ns input pulses (1 ns edges, 5 ns wide at half height) of 10, 20
* ... 80 uA, each from rest (VS2's recovery after a pulse takes A0*C2*Rbias1 ~ 3-6 us), trim code 8
* (untrimmed). Each peak of v(OUT) is taken above its baseline (OUT just before the pulse). Prints lin_err_pct (largest deviation
* from the least-squares line through the origin, over the 80 uA peak, in %), peak_kohm (the
* 80 uA peak over 80 uA), and the headroom at the 80 uA pulse (R3): m2_vsd_min_v (least VS2 -
* OUT1, M2's source-drain voltage), m1c_vds_min_v (least X - N1), vs2_dip_v (VS2's fall).
.include ../circuits/jortia.sp
.include fixture.inc
* Each pulse is a transient of its own from rest (the operating point; the same figures as with
* 1 us of rest before it): 1 ns up at 5 ns, 4 ns flat, 1 ns down; max step 0.1 ns so that the
* peaks are resolved to ~0.1 %. With the pulse at 50 ns (the bench until 0589bb7) the 80 uA peak at
* slow_cold was the same to 7 digits (plain ngspice); the 45 ns of rest less save ~19 % of its time.
IPULSE 0 pd pwl(0 0 5n 0 6n 10u 10n 10u 11n 0)
.control
save v(out) v(xdut.vs2) v(xdut.out1) v(xdut.x) v(xdut.xin.n1)
let amps = vector(8)
let isig = vector(8)
let k = 0
foreach a 10u 20u 30u 40u 50u 60u 70u 80u
  alter @ipulse[pwl] = [ 0 0 5n 0 6n $a 10n $a 11n 0 ]
  tran 0.1n 105n 0 0.1n
  meas tran b find v(out) at=4n
  meas tran p max v(out) from=5n to=35n
  let amps[k] = p - b
  let isig[k] = (k + 1)*10u
  let k = k + 1
end
* least-squares line through the origin, and the largest deviation over the 80 uA peak
let slope = mean(isig*amps)/mean(isig*isig)
let lin = 100*vecmax(abs(amps - slope*isig))/amps[7]
let pk = amps[7]/80u/1e3
* the 80 uA run is the current plot: headroom at its peak (R3)
let m2v = v(xdut.vs2) - v(xdut.out1)
let m1cv = v(xdut.x) - v(xdut.xin.n1)
meas tran m2min min m2v from=5n to=55n
meas tran m1cmin min m1cv from=5n to=55n
meas tran vs2b find v(xdut.vs2) at=4n
meas tran vs2min min v(xdut.vs2) from=5n to=105n
let dip = vs2b - vs2min
echo "lin_err_pct = $&lin"
echo "peak_kohm = $&pk"
echo "m2_vsd_min_v = $&m2min"
echo "m1c_vds_min_v = $&m1cmin"
echo "vs2_dip_v = $&dip"
.endc
.end
