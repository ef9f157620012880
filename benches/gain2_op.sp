* jortia gain2_op: the second stage (tia_gain2) alone, biased with ideal sources as it sits in the TIA.
* VBK comes from a copy of the bias block's diode, so OUT1's sink takes its 0.5 mA.
* VS2 is held at VDD - 0.7 V (the servo holds it at VDD - 0.6...0.9 V over the corners); VBPC =
* VDD - 1.29 V (the bias block's MPC line at tt); ideal bench loops, open at 1 kHz (1 MH / 1 F),
* set VBP so that M5 carries I_SS = 1.15 mA, and X so that M2 takes all of it (no current into the
* VS2 source, as C1 and C2 pass none at DC).
* Prints gm2_ms = |i(VS2)/v(X)| and r2_kohm = |v(OUT1)/i(VS2)| at 1 kHz (M2's AC current all flows
* into R2 and the sink's r_o), and the operating point (iss_ma, x_v, out1_v, vbp_v).
VDD   vdd 0 {vdd}
VVS2  vs2 0 {vdd - 0.7}
VBPC  vbpc 0 {vdd - 1.29}
* VBK as the bias block makes it: 50 uA into a copy of its diode MKD (the sink MK takes 10x)
IBK   0 vbk 50u
XKD   vbk vbk 0 0 sg13_hv_nmos w=12u l=2u ng=1
XDUT  xg vs2 out1 vbp vbpc vbk n5 vdd 0 tia_gain2
* VBP loop: more than 1.15 mA from VDD raises VBP (loop gain ~1e4 * 6 mS)
BBP   ebp 0 V = {vdd - 1.0} + 1e4*(-i(VDD) - 1.15m)
LBP   ebp vbp 1e6
CBP   vbp 0 1
* X loop: current left over into the VS2 source lowers X, so that M2 takes it (loop gain ~1e4 * gm2)
BX    ex 0 V = {vdd - 1.7} - 1e4*i(VVS2)
LX    ex xr 1e6
CX    xr 0 1
VAC   xg xr dc 0 ac 1
.control
* vectors live in their plot: each figure is kept as a string before the next analysis
op
let iss = -i(vdd)*1e3
let xv = v(xg)
let o1 = v(out1)
let bp = v(vbp)
set s_iss = "$&iss"
set s_x = "$&xv"
set s_o1 = "$&o1"
set s_bp = "$&bp"
ac lin 1 1k 1k
let gm2 = mag(i(vvs2)/v(xg))*1e3
let r2 = mag(v(out1)/i(vvs2))/1e3
echo "gm2_ms = $&gm2"
echo "r2_kohm = $&r2"
echo "iss_ma = $s_iss"
echo "x_v = $s_x"
echo "out1_v = $s_o1"
echo "vbp_v = $s_bp"
.endc
.end
