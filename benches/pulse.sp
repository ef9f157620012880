* jortia pulse: one circuit, 5 ns input pulses (1 ns edges, 5 ns wide at half height) of 10, 20
* ... 80 uA, 2 us apart so that VS2 recovers, trim code 8 (untrimmed). Each peak of v(OUT) is
* taken above its baseline (OUT just before the pulse). Prints lin_err_pct (largest deviation
* from the least-squares line through the origin, over the 80 uA peak, in %), peak_kohm (the
* 80 uA peak over 80 uA), and the headroom at the 80 uA pulse (R3): m2_vsd_min_v (least VS2 -
* OUT1, M2's source-drain voltage), m1c_vds_min_v (least X - N1), vs2_dip_v (VS2's fall).
.include ../circuits/jortia.sp
.include fixture.inc
* Pulse k (k = 1..8) of k*10 uA starts at t_k = k*2 us: 1 ns up, 4 ns flat, 1 ns down.
IPULSE 0 pd pwl(0 0
+ 2u 0 {2u+1n} 10u {2u+5n} 10u {2u+6n} 0
+ 4u 0 {4u+1n} 20u {4u+5n} 20u {4u+6n} 0
+ 6u 0 {6u+1n} 30u {6u+5n} 30u {6u+6n} 0
+ 8u 0 {8u+1n} 40u {8u+5n} 40u {8u+6n} 0
+ 10u 0 {10u+1n} 50u {10u+5n} 50u {10u+6n} 0
+ 12u 0 {12u+1n} 60u {12u+5n} 60u {12u+6n} 0
+ 14u 0 {14u+1n} 70u {14u+5n} 70u {14u+6n} 0
+ 16u 0 {16u+1n} 80u {16u+5n} 80u {16u+6n} 0
+ 17u 0)
.control
save v(out) v(xdut.vs2) v(xdut.out1) v(xdut.x) v(xdut.xin.n1)
tran 0.1n 17u
let amps = vector(8)
let isig = vector(8)
let k = 0
while k < 8
  let t0 = (k + 1)*2u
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
meas tran m2min min m2v from=16u to=16.05u
meas tran m1cmin min m1cv from=16u to=16.05u
meas tran vs2b find v(xdut.vs2) at=15.999u
meas tran vs2min min v(xdut.vs2) from=16u to=16.1u
let dip = vs2b - vs2min
echo "lin_err_pct = $&lin"
echo "peak_kohm = $&pk"
echo "m2_vsd_min_v = $&m2min"
echo "m1c_vds_min_v = $&m1cmin"
echo "vs2_dip_v = $&dip"
.endc
.end
