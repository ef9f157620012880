* jortia echo: a second echo 100 ns after the first (a target 15 m behind), trim code 8; second
* design review, case 1. VS2 has not recovered from the first pulse's fall (~Q/C2) when the
* second arrives. Two runs from rest: two 80 uA, 5 ns pulses (full scale, 0.4 pC each), then two
* 40 uA pulses (0.2 pC each), the limit that the README's ports state. Prints echo80_err_pct and
* echo40_err_pct (each second peak above its own baseline against its first, in %),
* m2_vsd_min80_v (the least VS2 - OUT1 in the second 80 uA pulse) and vs2_pre80_v (how far VS2
* still stands below its rest when that pulse starts).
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
.endc
.end
