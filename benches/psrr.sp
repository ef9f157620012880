* jortia psrr: supply rejection, output-referred as an ADC sees it: 20*log10 |v(VDD)/v(OUT)| with
* 1 V AC on VDD and the input quiet (code 8). Prints psrr_1mhz_db and psrr_10mhz_db.
.include ../circuits/jortia.sp
.include fixture.inc
.control
alter @ipd[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 100k 100meg
let rej = -db(v(out)/v(vdd))
meas ac p1 find rej at=1e6
meas ac p10 find rej at=10e6
echo "psrr_1mhz_db = $&p1"
echo "psrr_10mhz_db = $&p10"
.endc
.end
