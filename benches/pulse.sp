* jortia pulse: one circuit, 5 ns input pulses (1 ns edges, 5 ns wide at half height) of 10, 20
* ... 80 uA, 10 us apart so that VS2 recovers (its time constant is A0*C2*Rbias1 ~ 3 us), trim code 8 (untrimmed). Each peak of v(OUT) is
* taken above its baseline (OUT just before the pulse). Prints lin_err_pct (largest deviation
* from the least-squares line through the origin, over the 80 uA peak, in %), peak_kohm (the
* 80 uA peak over 80 uA), and the headroom at the 80 uA pulse (R3): m2_vsd_min_v (least VS2 -
* OUT1, M2's source-drain voltage), m1c_vds_min_v (least X - N1), vs2_dip_v (VS2's fall).
.include ../circuits/jortia.sp
.include fixture.inc
* Pulse k (k = 1..8) of k*10 uA starts at t_k = k*10 us: 1 ns up, 4 ns flat, 1 ns down.
IPULSE 0 pd pwl(0 0
+ 10u 0 {10u+1n} 10u {10u+5n} 10u {10u+6n} 0
+ 20u 0 {20u+1n} 20u {20u+5n} 20u {20u+6n} 0
+ 30u 0 {30u+1n} 30u {30u+5n} 30u {30u+6n} 0
+ 40u 0 {40u+1n} 40u {40u+5n} 40u {40u+6n} 0
+ 50u 0 {50u+1n} 50u {50u+5n} 50u {50u+6n} 0
+ 60u 0 {60u+1n} 60u {60u+5n} 60u {60u+6n} 0
+ 70u 0 {70u+1n} 70u {70u+5n} 70u {70u+6n} 0
+ 80u 0 {80u+1n} 80u {80u+5n} 80u {80u+6n} 0
+ 85u 0)
.control
save v(out) v(xdut.vs2) v(xdut.out1) v(xdut.x) v(xdut.xin.n1)
tran 1n 85u 0 1n
let amps = vector(8)
let isig = vector(8)
let k = 0
while k < 8
  let t0 = (k + 1)*10u
  meas tran b find v(out) at=t0-1n
  meas tran p max v(out) from=t0 to=t0+30n
  let amps[k] = p - b
  let isig[k] = (k + 1)*10u
  let k = k + 1
end
* least-squares line through the origin, and the largest deviation over the 80 uA peak
let slope = mean(isig*amps)/mean(isig*isig)
let lin = 100*vecmax(abs(amps - slope*isig))/amps[7]
let pk = amps[7]/80u/1e3
let m2v = v(xdut.vs2) - v(xdut.out1)
let m1cv = v(xdut.x) - v(xdut.xin.n1)
meas tran m2min min m2v from=80u to=80.05u
meas tran m1cmin min m1cv from=80u to=80.05u
meas tran vs2b find v(xdut.vs2) at=79.999u
meas tran vs2min min v(xdut.vs2) from=80u to=80.1u
let dip = vs2b - vs2min
echo "lin_err_pct = $&lin"
echo "peak_kohm = $&pk"
echo "m2_vsd_min_v = $&m2min"
echo "m1c_vds_min_v = $&m1cmin"
echo "vs2_dip_v = $&dip"
.endc
.end
