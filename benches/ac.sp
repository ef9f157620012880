* jortia ac: |Z_T| = |v(OUT)/i(IPD)| with the 0.5 pF photodiode model, 10 kHz to 1 GHz.
* Prints: rt10_kohm (code 8, 10 MHz); cf_low_mhz (code 8: scanning down from 10 MHz, the first
* frequency where |Z_T| leaves +-1 dB of its 10 MHz value); bw_mhz (-3 dB above 10 MHz relative
* to the 10 MHz value, lowest of codes 0, 8, 15); rt10_c0_kohm, rt10_c15_kohm; lf_peak_db (code 8: |Z_T|'s
* largest rise over its 10 MHz value below 2 MHz, in dB: ambient flicker is amplified there, R18) and
* hf_peak_db (the same above 10 MHz); rt10_dc5u_kohm (code 8 with 5 uA of DC input, R4); af_10mhz (the
* follower's gain |v(OUT)/v(OUT1)| at 10 MHz, code 8, R1).
.include ../circuits/jortia.sp
.include fixture.inc
.control
* 40 points a decade from 10 kHz to 1 GHz (whole decades: ngspice stretches the step so that the
* stop lands on a point, and to 2 GHz index 120 fell at 10.013 MHz): index 120 is 10 MHz exactly.
foreach c 0 15 8
  let cc = $c
  alter @vt0[dc] = (floor(cc/1) - 2*floor(cc/2))*@vdd[dc]
  alter @vt1[dc] = (floor(cc/2) - 2*floor(cc/4))*@vdd[dc]
  alter @vt2[dc] = (floor(cc/4) - 2*floor(cc/8))*@vdd[dc]
  alter @vt3[dc] = (floor(cc/8) - 2*floor(cc/16))*@vdd[dc]
  op
  ac dec 40 10k 1g
  let zt = mag(v(out))
  let z10 = zt[120]
  let ztn = zt/z10
  meas ac bwc when ztn=0.70794578 fall=1 from=10.1e6
  set z10_$c = "$&z10"
  set bw_$c = "$&bwc"
end
* code 8 is the last plot: the CF band's low edge, scanning down from index 120.
let zdb = db(ztn)
let i = 120
let cfl = 0.01
while i > 0
  let i = i - 1
  if abs(zdb[i]) > 1
    let lim = 1
    if zdb[i] < 0
      let lim = -1
    end
    let fr = (lim - zdb[i+1])/(zdb[i] - zdb[i+1])
    let cfl = frequency[i+1]*exp(fr*ln(frequency[i]/frequency[i+1]))/1e6
    break
  end
end
* index 92 is 1.995 MHz, the last point below 2 MHz
let lfpk = vecmax(zdb[0,92])
let hfpk = vecmax(zdb[121,length(zdb)-1])
let bwmin = $bw_0
if $bw_8 < bwmin
  let bwmin = $bw_8
end
if $bw_15 < bwmin
  let bwmin = $bw_15
end
let bwmhz = bwmin/1e6
let rt8 = $z10_8/1e3
let rt0 = $z10_0/1e3
let rt15 = $z10_15/1e3
echo "rt10_kohm = $&rt8"
echo "rt10_c0_kohm = $&rt0"
echo "rt10_c15_kohm = $&rt15"
echo "cf_low_mhz = $&cfl"
echo "bw_mhz = $&bwmhz"
echo "lf_peak_db = $&lfpk"
echo "hf_peak_db = $&hfpk"
* the follower's gain A_f at 10 MHz, code 8 (R1)
let af = mag(v(out)/v(xdut.out1))
let af10 = af[120]
echo "af_10mhz = $&af10"
* 5 uA of DC input current (dark current, ambient light): the servo must hold the gain.
alter @ipd[dc] = 5u
op
ac lin 1 10meg 10meg
let rtdc = mag(v(out))/1e3
echo "rt10_dc5u_kohm = $&rtdc"
.endc
.end
