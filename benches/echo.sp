* jortia echo: a second echo 100 ns after the first (a target 15 m behind), trim code 8; second
* design review, case 1. VS2 has not recovered from the first pulse's fall (~Q/C2) when the
* second arrives. Two runs from rest: two 80 uA, 5 ns pulses (full scale, 0.4 pC each), then two
* 40 uA pulses (0.2 pC each), the limit that the README's ports state. Prints echo80_err_pct and
* echo40_err_pct (each second peak above its own baseline against its first, in %),
* m2_vsd_min80_v (the least VS2 - OUT1 in the second 80 uA pulse) and vs2_pre80_v (how far VS2
* still stands below its rest when that pulse starts); then, printed only, echo80_third_err_pct (a
* third 80 uA echo 100 ns after the second) and echo80_30ns_err_pct (a second 80 uA echo 30 ns after
* the first; its baseline 0.5 ns before it).
.include ../circuits/jortia.sp
.include fixture.inc
IPULSE 0 pd pwl(0 0 0.05u 0 0.051u 80u 0.055u 80u 0.056u 0 0.15u 0 0.151u 80u 0.155u 80u 0.156u 0)
.control
save v(out) v(xdut.vs2) v(xdut.out1)
tran 0.1n 0.25u 0 0.1n
meas tran b1 find v(out) at=0.049u
meas tran p1 max v(out) from=0.05u to=0.08u
meas tran b2 find v(out) at=0.149u
meas tran p2 max v(out) from=0.15u to=0.18u
meas tran vsr find v(xdut.vs2) at=0.049u
meas tran vsp find v(xdut.vs2) at=0.149u
let m2v = v(xdut.vs2) - v(xdut.out1)
meas tran m2min min m2v from=0.15u to=0.18u
let e80 = 100*abs((p2 - b2) - (p1 - b1))/(p1 - b1)
let pre = vsr - vsp
echo "echo80_err_pct = $&e80"
echo "m2_vsd_min80_v = $&m2min"
echo "vs2_pre80_v = $&pre"
alter @ipulse[pwl] = [ 0 0 0.05u 0 0.051u 40u 0.055u 40u 0.056u 0 0.15u 0 0.151u 40u 0.155u 40u 0.156u 0 ]
tran 0.1n 0.25u 0 0.1n
meas tran b3 find v(out) at=0.049u
meas tran p3 max v(out) from=0.05u to=0.08u
meas tran b4 find v(out) at=0.149u
meas tran p4 max v(out) from=0.15u to=0.18u
let e40 = 100*abs((p4 - b4) - (p3 - b3))/(p3 - b3)
echo "echo40_err_pct = $&e40"
* The class's edges, printed and not judged: a third full-scale echo 100 ns after the second (VS2
* three falls low) and a second one only 30 ns after the first.
alter @ipulse[pwl] = [ 0 0 0.05u 0 0.051u 80u 0.055u 80u 0.056u 0 0.15u 0 0.151u 80u 0.155u 80u 0.156u 0 0.25u 0 0.251u 80u 0.255u 80u 0.256u 0 ]
tran 0.1n 0.35u 0 0.1n
meas tran b5 find v(out) at=0.049u
meas tran p5 max v(out) from=0.05u to=0.08u
meas tran b6 find v(out) at=0.249u
meas tran p6 max v(out) from=0.25u to=0.28u
let e3 = 100*abs((p6 - b6) - (p5 - b5))/(p5 - b5)
echo "echo80_third_err_pct = $&e3"
alter @ipulse[pwl] = [ 0 0 0.05u 0 0.051u 80u 0.055u 80u 0.056u 0 0.08u 0 0.081u 80u 0.085u 80u 0.086u 0 ]
tran 0.1n 0.15u 0 0.1n
meas tran b7 find v(out) at=0.049u
meas tran p7 max v(out) from=0.05u to=0.065u
meas tran b8 find v(out) at=0.0795u
meas tran p8 max v(out) from=0.08u to=0.11u
let e30 = 100*abs((p8 - b8) - (p7 - b7))/(p7 - b7)
echo "echo80_30ns_err_pct = $&e30"
.endc
.end
