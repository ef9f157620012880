* jortia input_op: the input stage (tia_input) alone, biased with ideal sources as it sits in the TIA.
* Ideal bench loops set the operating point at DC and are open at 1 kHz (1 MH / 1 F): VB1 (and so IN,
* through Rbias1) holds X at VDD - 1.5 V, where the servo and M2 hold it in the TIA (1.4-2.3 V over
* the corners); VBPX holds the load's current at 1.05 mA (M1's ~0.95 mA and RL's, as the bias
* replica sets it). VBNC1 = 1.41 V, the tt value of the bias block's MC1 line.
* Prints a0 = |v(X)/v(IN)| at 1 kHz (X open, C_X's pole ~3.5 MHz) and gm1_ms = |i(X short)/v(IN)|
* at 1 kHz (X shorted to ground by 1 F), and the operating point (x_v, in_v, vbpx_v, idd_ma).
VDD   vdd 0 {vdd}
VXT   xt 0 {vdd - 1.5}
VBNC1 vbnc1 0 1.41
XDUT  in x vb1 vbnc1 vbpx vdd 0 tia_input
* VB1 loop: X above its target raises VB1, which pulls X down through M1 (loop gain ~20*A0)
BB1   eb1 0 V = 0.8 + 20*(v(x) - v(xt))
LB1   eb1 vb1r 1e6
CB1   vb1r 0 1
VAC   vb1 vb1r dc 0 ac 1
* VBPX loop: more than 1.05 mA from VDD raises VBPX (loop gain ~1e5 * 1.7 mS)
BBX   ebx 0 V = 1.1 + 1e5*(-i(VDD) - 1.05m)
LBX   ebx vbpx 1e6
CBX   vbpx 0 1
* X's AC short for gm1: 1e-18 F in the first run (X open), 1 F in the second
CXS   x xs 1e-18
VXS   xs 0 dc 0
.control
* vectors live in their plot: each figure is kept as a string before the next analysis
op
let xv = v(x)
let inv = v(in)
let bxv = v(vbpx)
let idd = -i(vdd)*1e3
set s_x = "$&xv"
set s_in = "$&inv"
set s_bx = "$&bxv"
set s_idd = "$&idd"
ac lin 1 1k 1k
let a0v = mag(v(x)/v(in))
set s_a0 = "$&a0v"
alter cxs = 1
ac lin 1 1k 1k
let gm1 = mag(i(vxs)/v(in))*1e3
echo "a0 = $s_a0"
echo "gm1_ms = $&gm1"
echo "x_v = $s_x"
echo "in_v = $s_in"
echo "vbpx_v = $s_bx"
echo "idd_ma = $s_idd"
.endc
.end
