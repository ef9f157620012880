* jortia loop: phase margin of the feedback loop (IN -> M1 -> X -> M2 -> VS2 -> C2 -> IN) broken at
* the input of the second stage (X -> gate of M2), and of the DC servo loop broken at VB1. The
* blocks are wired here as in circuits/jortia.sp, with the two probes inserted. Middlebrook's double injection: run 1 drives the series source (T_v =
* -v(driver side)/v(load side)), run 2 the shunt source (T_i = -i_series/(i_series + 1)), and
* T = (T_v*T_i - 1)/(T_v + T_i + 2) keeps the loading and reverse transmission of both sides.
* Prints pm_deg (the lowest of codes 0, 8 and 15), pm_c0_deg, pm_c8_deg,
* pm_c15_deg, fc_mhz (code 8 crossover), t10_db (loop gain at 10 MHz, code 8), a0 (|v(X)/v(IN)|
* at 100 kHz with the loop broken, code 8: the input stage's low-frequency gain, R7), pm_servo_deg
* and fs_khz (the servo loop's crossover); pm_servo_ceil_deg and fs_ceil_khz: the same with the
* servo's ceiling engaged (R19: a 1 uA test current drawn from the servo's node NI, which the ceiling
* returns with VS2 over VREF: the linear pair gives at most 0.36 uA; VS2's rise, vs2_ceil_mv). The fast
* path cannot be engaged in a small-signal run: it acts only while X is on its rail, where the C2
* loop is open; the ambient bench's settling shows it.
.include sources.inc
.include ../circuits/tia_wells.sp
Xbias  iref vbn vbnc1 vbp vbpc vbpx vbk vbf vdd 0 vbfc tia_bias
Xservo vs2 vb1s x vbn vbp vbpc vbk vdd 0 tia_servo
Xin    in x vb1 vbnc1 vbpx vdd 0 tia_input
Xclamp in vbn vdd 0 tia_clamp
Xg2    xg vs2 out1 vbp vbpc vbk n5 vdd 0 tia_gain2
Xtrim  t0 t1 t2 t3 g0 g1 g2 g3 0 tia_trim
Xcfb   in vs2 g0 g1 g2 g3 0 tia_cfb
Xfol   out1 out vbf vdd 0 vbfc tia_follower
Xwells vs2 n5 out 0 tia_wells
Xkeep  vs2 out1 vbpc vdd 0 tia_keep
* main loop probe: X (input stage) -> xg (gate of M2)
VPM  x  xg dc 0 ac 0
IPM  0  xg dc 0 ac 0
* servo loop probe: servo output vb1s -> vb1 (foot of Rbias1)
VPS  vb1s vb1 dc 0 ac 0
IPS  0  vb1 dc 0 ac 0
* test current for the ceiling's run (zero until alter): out of the servo's NI
IENG xservo.ni 0 dc 0
.control
alter @ipd[acmag] = 0
foreach c 0 15 8
  let cc = $c
  alter @vt0[dc] = (floor(cc/1) - 2*floor(cc/2))*@vdd[dc]
  alter @vt1[dc] = (floor(cc/2) - 2*floor(cc/4))*@vdd[dc]
  alter @vt2[dc] = (floor(cc/4) - 2*floor(cc/8))*@vdd[dc]
  alter @vt3[dc] = (floor(cc/8) - 2*floor(cc/16))*@vdd[dc]
  alter @vpm[acmag] = 1
  alter @ipm[acmag] = 0
  ac dec 40 100k 10g
  let tv = -v(x)/v(xg)
  let a0c = mag(v(x)[0]/v(in)[0])
  set a0_$c = "$&a0c"
  set run1 = $curplot
  alter @vpm[acmag] = 0
  alter @ipm[acmag] = 1
  ac dec 40 100k 10g
  let ti = -i(vpm)/(i(vpm) + 1)
  let t = ({$run1}.tv*ti - 1)/({$run1}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph when tdb=0 fall=last
  let pmc = 180 + phc - 360*floor((180 + phc)/360)
  set pm_$c = "$&pmc"
  set fc_$c = "$&fc"
  meas ac t10 find tdb at=10e6
  set t10_$c = "$&t10"
  alter @ipm[acmag] = 0
end
let pm0 = $pm_0
let pm8 = $pm_8
let pm15 = $pm_15
let pmmin = pm0
if pm8 < pmmin
  let pmmin = pm8
end
if pm15 < pmmin
  let pmmin = pm15
end
let fcm = $fc_8/1e6
let t10 = $t10_8
let a0 = $a0_8
echo "pm_deg = $&pmmin"
echo "a0 = $&a0"
echo "pm_c0_deg = $&pm0"
echo "pm_c8_deg = $&pm8"
echo "pm_c15_deg = $&pm15"
echo "fc_mhz = $&fcm"
echo "t10_db = $&t10"
* servo loop, code 8
alter @vps[acmag] = 1
ac dec 40 10 100meg
let tv = -v(vb1s)/v(vb1)
set run1 = $curplot
alter @vps[acmag] = 0
alter @ips[acmag] = 1
ac dec 40 10 100meg
let ti = -i(vps)/(i(vps) + 1)
let ts = ({$run1}.tv*ti - 1)/({$run1}.tv + ti + 2)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
meas ac fs when tsdb=0 fall=last
meas ac phs find tsph when tsdb=0 fall=last
let pms = 180 + phs - 360*floor((180 + phs)/360)
let fsk = fs/1e3
echo "pm_servo_deg = $&pms"
echo "fs_khz = $&fsk"
* servo loop, code 8, with the ceiling engaged
op
let vs2r = v(vs2)
set vs2rs = "$&vs2r"
alter @ieng[dc] = 1u
alter @ips[acmag] = 0
alter @vps[acmag] = 1
op
let vs2c = 1e3*(v(vs2) - $vs2rs)
set vs2cs = "$&vs2c"
ac dec 40 10 100meg
let tv = -v(vb1s)/v(vb1)
set run1 = $curplot
alter @vps[acmag] = 0
alter @ips[acmag] = 1
ac dec 40 10 100meg
let ti = -i(vps)/(i(vps) + 1)
let ts = ({$run1}.tv*ti - 1)/({$run1}.tv + ti + 2)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
meas ac fsc when tsdb=0 fall=last
meas ac phc find tsph when tsdb=0 fall=last
let pmc = 180 + phc - 360*floor((180 + phc)/360)
let fsck = fsc/1e3
let vs2c = $vs2cs
echo "pm_servo_ceil_deg = $&pmc"
echo "fs_ceil_khz = $&fsck"
echo "vs2_ceil_mv = $&vs2c"
.endc
.end
