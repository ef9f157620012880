# jortia datasheet

Capacitive-feedback transimpedance amplifier, hard macro, IHP SG13G2.

## What jortia is

jortia is the photodiode front end of an automotive LIDAR receiver: a capacitive-feedback
transimpedance amplifier (CF-TIA) drawn as a hard macro on IHP SG13G2 (sg13_hv MOS, rppd resistors,
cap_cmim capacitors). The photocurrent flows into IN; OUT drives the ADC's sampling capacitor. C1
senses the voltage across C2 and returns a proportional current to the input, so the gain is
Z_T = A_f (1 + C1/C2) R2 with no feedback resistor. A 4-bit binary code on C1 (pins TRIM3..0, set
by the SoC's fuses) trims |Z_T| at 10 MHz to 5.0 kOhm; the trim procedure is part of the product
(trim/procedure.py). The input stage, the second stage and the C1/C2 array are drawn
(layout/draw.py); bias, servo, follower, clamp, the trim gate limiter and the keeper are schematic
in this release.

## Features

- Trimmed transimpedance at 10 MHz: {{row transimpedance min}} to {{row transimpedance max}} kOhm over
  three process corners, 3.0 to 3.6 V and -40 to 125 C (row transimpedance; limit 4.75 to 5.25), and
  {{row transimpedance_mc min}} to {{row transimpedance_mc max}} kOhm over 16 mismatch samples (row
  transimpedance_mc).
- -3 dB bandwidth with the 0.5 pF photodiode: at least {{row bandwidth min}} MHz at every corner (row
  bandwidth, limit 150 MHz).
- Input-referred noise at 50 MHz: {{row noise worst}} pA/rtHz at slow_hot (row noise, limit 4).
- Idle power {{row power typ}} mW at tt, 3.3 V (row power, limit 25 mW).
- Feedback loop phase margin at least {{row phase_margin min}} deg, DC servo loop at least
  {{row phase_margin_servo min}} deg, at every corner (rows phase_margin, phase_margin_servo).
- PI servo on the input bias: recovers from 1 uA ambient steps and one 800 uA, 5 ns return
  (rows ambient_step, overload_recovery); input clamp for 1 mA (rows input_clamp, input_clamp_low).
- Start-up within {{row startup max}} us of VDD and IREF at every corner with IREF final 20 us after VDD
  (row startup, limit 500 us); IREF arriving with VDD takes longer.

## Ports

Top cell `jortia`, pins in SPICE order `IN OUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS`
(circuits/jortia.sp). Figures: the run's bench logs, over the five corners.

| pin | what | range and source |
|---|---|---|
| IN | photocurrent input; current flows into IN (photodiode anode on IN) | DC at rest {{figrange clamp.vin_rest_v}} V (clamp bench, `vin_rest_v`); the clamp draws {{figrange clamp.clamp_rest_na}} nA and adds {{figrange clamp.clamp_cap_ff}} fF at rest (`clamp_rest_na`, `clamp_cap_ff`) |
| OUT | output to the ADC's 1 pF sampling load | idle DC {{figrange power.out_dc_v}} V (power bench, `out_dc_v`); an 80 uA, 5 ns pulse peaks {{row pulse_response min}} to {{row pulse_response max}} kOhm x 80 uA above it at code 8 (row pulse_response) |
| IREF | bias reference | 50 uA into the pin (every bench's ideal source, benches/sources.inc) |
| TRIM3..0 | trim code, binary, static; 1 = VDD adds C1 units | gates of the array's NMOS switches (tia_cfb); code 8 is mid |
| VDD | supply | 3.0 to 3.6 V (specification); idle current {{figrange power.idd_ma}} mA (power bench, `idd_ma`) |
| VSS | ground | 0 V |

## Absolute maximum ratings

The macro has no rating of its own beyond what the kit's device documentation gives for the devices
it uses, and what the project's benches apply. The kit's figures below are from the *SG13G2 Process
Specification* (Rev. 1.2), section named in each line; the macro's pins carry no ESD protection of
their own (no ESD device in circuits/).

| item | figure | source |
|---|---|---|
| Gate-source voltage, sg13_hv NMOS (L >= 0.6 um) and PMOS (L >= 0.5 um) | 3.3 V maximum at 27 C | Process Specification, 2.4 HV-NMOS, 2.5 HV-PMOS, 2.6 HV-iNMOS |
| Drain-source voltage, sg13_hv MOS | 3.3 V | the HV model card's header (the kit's ngspice models) |
| Any terminal pair of a shorter sg13_hv MOS (NMOS L < 0.6 um, PMOS L < 0.5 um) | 3.0 V, the card's safe-operating-area parameters (VGS, VGD, VDS_MAX); the specification rates no shorter device | the HV model card |
| Drain-source breakdown, sg13_hv NMOS / PMOS (10 x 0.45 / 10 x 0.4 um) | at least 5.3 V / at least 5.3 V in magnitude (a breakdown, not a rating) | Process Specification, 2.4 (BVDSSNHV045), 2.5 (BVDSSPHV04) |
| MIM capacitor breakdown | at least 15 V | Process Specification, 2.12 (BVMIM) |
| rppd current density | 1.2 mA per um of width (11 years at 105 C) | Process Specification, 2.8 (IMRPPD) |
| Metal current density (11 years at 105 C) | Metal1 1 mA/um (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um), TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.3 mA a contact | Process Specification, 2.15 |
| Temperature | device coefficients extracted for -40 C < T < 125 C | Process Specification, 1.2 |
| IN, current into the pin | 1 mA for 1 us (1 ns edges) is applied: IN stays at least {{row input_clamp worst}} V below VDD (row input_clamp) and at least {{row input_clamp_low worst}} V above VSS (row input_clamp_low), and returns to within 10 mV of rest {{figmax clamp.in_settle_us}} us after the current stops at worst (clamp bench, `in_settle_us`). No larger current or longer time is run. | clamp bench |
| IN, one strong return | 800 uA for 5 ns (4 pC) is applied: IN peaks at {{figmax overload.in_max_v}} V at worst (overload bench, `in_max_v`, tt and slow_cold) | overload bench |

The supply's upper end, 3.6 V (specification), is above the kit's 3.3 V. The stress bench
(benches/stress.py) runs, at every corner and at trim codes 0 and 15, the rest state, an 80 uA
pulse, 1 mA for 1 us into IN and one 800 uA x 5 ns return, each with its recovery, and the
IREF-absent state (below), and takes the largest |Vgs|, |Vgd|, |Vgb| or |Vds| of every MOS. In
operation, with IREF present and the servo settled after power-up, no device carries the whole
supply: the largest is
{{figmax stress.v_max_iref_v}} V over the corners (stress bench, `v_max_iref_v`; the kit's 3.3 V is
stated at 27 C, and the bench applies it at every corner); over the devices shorter than the rated L
it is {{row device_voltage_short worst}} V (row device_voltage_short, limit 3.0 V, every case). Over
all the cases the largest is {{row device_voltage worst}} V at {{row device_voltage where}} (row
device_voltage, limit 3.3 V, {{row device_voltage status}}): the IREF-absent state.

**IREF absent, and IREF's sequencing.** The macro has no enable. With IREF absent every bias line
collapses and the servo parks its integrator at 0; single devices of the servo (MBF, PAO, PHO2, MSU)
then carry the whole supply, so the state is within the kit's rating only while VDD is at most
3.3 V (stress bench, case iref0: 200 us after IREF falls in 1 us, and the operating point with
IREF = 0). Keep IREF present whenever VDD is above 3.3 V: a channel idled above 3.3 V needs its supply
removed with IREF (no power-down ramp is run). That keeps the idle state within the rating, but not
power-up. In the power bench's two VDD ramps (0 to VDD in 1 us and in 1 ms, IREF 20 us late; the set
TRIM pins follow VDD) a device spends up to {{figmax stress.powerup_over_us}} us above 3.3 V (row
device_voltage_powerup, limit 1 us, {{row device_voltage_powerup status}}). After a fast VDD ramp to
3.6 V these servo devices, the keeper MKP and devices of tia_gain2 carry more than 3.3 V until the
servo has settled, about ten microseconds, even with IREF present from the start, so IREF's
sequencing does not avoid it (failing): until the servo's integrator has charged, VB1 sits near 0 and
VS2 near VDD, as with IREF absent. These two rows are open (four recorded attempts, notes/failures.md
F26).
A set TRIM pin at VDD drives no MOS gate: the switches' gates come from a resistor and a diode
clamp (tia_trim), 2.5 to 2.8 V.

## Recommended operating conditions

| item | min | typ | max | source |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 V | specification; signoff/corners.toml |
| Temperature | -40 | 27 | 125 C | specification; signoff/corners.toml |
| IREF, into the pin | | 50 uA | | benches/sources.inc |
| Photodiode capacitance, series resistance | | 0.5 pF, 25 Ohm | | every bench (specification, How each row is measured) |
| Load on OUT | | 1 pF | | every bench |
| Input pulse | 0 | | 80 uA, 5 ns, 1 ns edges | rows linearity, pulse_response |
| DC input (dark current, ambient light) | | | 5 uA | ac bench, `rt10_dc5u_kohm` |
| Spacing of two echoes of up to 80 uA (0.4 pC each) | 100 ns | | | rows echo_pair_80ua, echo_pair_40ua; 30 ns printed by the echo bench |
| TRIM3..0 | | the code of the trim procedure, static | | trim bench |

## Electrical characteristics

{{electrical}}

## Trim

The trim procedure (trim/procedure.py, the architecture's Trim section) runs once at 27 C and
3.3 V, through the transistors in simulation (benches/trim_run.py) or on a tester:

1. measure R_mid = |Z_T(10 MHz)| at code 8;
2. reject R_mid outside [target/s15, target/s0], where s0 and s15 are Z_T(0)/Z_T(8) and
   Z_T(15)/Z_T(8) of the unit-ratio model Z_T(code) = A_f R2 (32 + k + (1 - alpha) code)/8: a part
   that no code reaches is an error, never clamped;
3. solve the model for the code that gives the target, round it, measure there;
4. measure the one neighbour on the side of the target and keep it if it is nearer;
5. reject a result more than 2.5 % from the target.

The constants at commit {{commit}} (trim/constants.py, generated by trim/characterise.py from the
extracted core at tt): target {{const TARGET_KOHM}} kOhm, k = {{const K}}, alpha = {{const ALPHA}}.
The code is then held over supply and temperature (rows transimpedance and transimpedance_mc).

Codes of the run, from its trim logs:

{{trim_codes}}

## Application notes

**Photodiode.** Every row is measured with a 0.5 pF photodiode in series with 25 Ohm (specification,
How each row is measured). The feedback factor is C2/(C2 + C_in) with C_in including the
photodiode (architecture, Stability), so a larger photodiode lowers the loop's crossover: bandwidth
and phase margin hold for 0.5 pF only (rows bandwidth, phase_margin); no other value is run.

**ADC load.** OUT is a PMOS source follower in an n-well on OUT (gain A_f = {{fig ac.af_10mhz tt}} at 10 MHz, tt; ac bench
`af_10mhz`) loaded by 1 pF in every bench. Its idle level is {{figrange power.out_dc_v}} V over the
corners (power bench) and a full-scale 80 uA pulse adds about 0.4 to 0.5 V (row pulse_response);
the ADC's input range must hold both. No other load is run.

**Ambient light.** A PI servo on the input bias takes the DC input current. With 5 uA of DC input,
|Z_T| at 10 MHz is {{fig ac.rt10_dc5u_kohm tt}} kOhm against {{fig ac.rt10_kohm tt}} kOhm without it
(tt, ac bench `rt10_dc5u_kohm`, `rt10_kohm`); the -5 uA side of the architecture's +-5 uA range is not
run by any bench. After each edge of a 1 uA step (1 us edges), a 40 uA probe's gain is within
{{row ambient_step worst}} % of its gain at rest 20 us later (row ambient_step, limit 2 %, worst at
{{row ambient_step where}}). After each edge of a 5 uA step (1 us edges), every probe from 5 to 50 us
after the edge is within {{row ambient_step_5ua worst}} % of the same probe at rest (row
ambient_step_5ua, limit 2 %, at tt, slow_cold, slow_hot and fast_hot; worst at
{{row ambient_step_5ua where}}). The servo's large-signal route does this: once X has sat on its low
rail for about 1 us it slews the integrator at ~0.3 V/us, and a ceiling returns the integrator's
charge once VS2 is a few tens of mV over its set point; both are off at rest, and a return (X on its
rail for 0.3-0.5 us) does not start the slew (notes/failures.md F24). With the ceiling engaged the
servo loop keeps {{figmin loop.pm_servo_ceil_deg}} deg of phase margin at worst (loop bench
`pm_servo_ceil_deg`, a 1 uA test current that only the ceiling returns; not judged, and under the
50 deg that row phase_margin_servo holds at rest). Between the edge and 5 us after
it the part is blind (the probe reads up to -85 % 1 us after a 5 uA step on); the recovery curves
below show it against the delay. Ambient flicker is amplified where |Z_T| rises below the CF band:
|Z_T|'s peak below 2 MHz is {{figmax ac.lf_peak_db}} dB over its 10 MHz value at worst (ac bench
`lf_peak_db`, code 8, over the bench's corners; not judged; notes/failures.md F24, F25).

**Pulse repetition.** A LIDAR fires every few us, so a shot's returns arrive on the tail of the
last one. After a full-scale 80 uA, 5 ns pulse, 40 uA probes 2 us and 5 us later are within
{{row next_shot worst}} % of the same probes at rest (row next_shot, limit 1 %, every corner, worst at
{{row next_shot where}}); 1 us after it the probe reads {{figrange next_shot.ns_1us_pct}} % over the
corners (next_shot bench `ns_1us_pct`, not judged). The keeper that holds M2 in an overload's
recovery carries at most {{figmax next_shot.mkp_rest_ua}} uA at rest (`mkp_rest_ua`): its onset is keyed on
the servo's reference line, not on VDD (notes/failures.md F25).

**Echo spacing.** Two 40 uA, 5 ns echoes 100 ns apart: the second peak is within
{{row echo_pair_40ua worst}} % of the first (row echo_pair_40ua, slow_cold, limit 2 %). Two full-scale
(80 uA) echoes 100 ns apart: within {{row echo_pair_80ua worst}} % (row echo_pair_80ua, slow_cold and
slow_hot, worst at {{row echo_pair_80ua where}}, limit 2 %); 30 ns apart, {{figmax echo.echo80_30ns_err_pct}} %
(echo bench `echo80_30ns_err_pct`, not judged). A third full-scale echo 100 ns after the second is
not held on slow silicon at 3.0 V. At 125 C it reads {{figmax echo.echo80_third_err_pct}} % at slow_hot
(`echo80_third_err_pct`, not judged): three falls of VS2 take X under M1C's edge (notes/failures.md
F21). At -40 C it is not held at code 3, the code the trim gives a slow part (ss, wcs passives;
Trim below) (failing); the echo bench runs code 8, where it reads {{fig echo.echo80_third_err_pct slow_cold}} % at slow_cold. One
800 uA, 5 ns return (4 pC) leaves the probe's gain within {{row overload_recovery worst}} % after 10 us (row
overload_recovery, limit 2 %), and every probe from 2 to 20 us after it within
{{row overload_window worst}} % (row overload_window, limit 2 %, tt, slow_cold, slow_hot and fast_hot).

**Linearity when hot.** Pulses up to 80 uA stay within {{row linearity worst}} % of a straight line at
the slow corner, 3.0 V and -40 C (row linearity), and within {{row linearity_hot worst}} % at slow_hot,
3.0 V and 125 C (row linearity_hot, limit 2 %).

**Start-up.** After VDD and IREF reach their final values, VS2 settles within 10 mV in at most
{{row startup max}} us (row startup, worst at {{row startup where}}, limit 500 us; VDD ramps of 1 us and
1 ms, IREF 20 us late). With IREF arriving with VDD, VS2 takes longer to settle. No enable pin: the
part runs whenever VDD and IREF are present.

## Verilog-A model

model/jortia.va (OpenVAF; `make model` writes build/model/jortia.osdi for ngspice) is a linear
small-signal model with the top's ports in the same order: Z_T(s) = A_f R2 (32 + k + (1 - alpha)
code)/8 with the loop's poles and the servo's low-frequency zero, and the input-referred noise as the
budget's terms (Rbias1, R2 through Z_T, M1 through the input capacitance, M5's flicker and thermal
noise through G_M5 = 1/(1 + C1/C2), M2, R_z and the switches, the follower, the bias lines and the
servo). The model bench (benches/model_run.py) takes its parameters from simulations of the blocks,
extracted where drawn, at each corner; model/cards/ holds one .model card per corner (jortia_tt,
jortia_slow_hot, jortia_slow_cold, jortia_fast_cold, jortia_fast_hot; generated by `make cards`), and
the model's defaults are the tt card. Every fitted element is passive (R, C >= 0), so the model runs a
transient as well as .ac and .noise. Against the transistors, at every corner: input-referred noise
at 50 MHz within {{row model_noise worst}} % (row model_noise, limit 15 %); the peak of a 40 uA, 5 ns
pulse within {{row model_pulse worst}} % (row model_pulse, limit 5 %); its own noise at slow_hot
{{row model_noise_hot worst}} pA/rtHz (row model_noise_hot, limit 4). An integrator's deck
(model/example.sp, run from model/ after `make model`):

```
.include cards/jortia_tt.mod
.temp 27
NTIA in out iref t0 t1 t2 t3 vdd 0 jortia_tt
VDD  vdd 0 3.3
IREF vdd iref 50u
IPD  0 pd dc 0 ac 1 pwl(0 0 50n 0 51n 40u 55n 40u 56n 0)
CPD  pd 0 0.5p
RPD  pd in 25
CL   out 0 1p
VT0  t0 0 3.3
VT1  t1 0 3.3
VT2  t2 0 3.3
VT3  t3 0 0
.control
pre_osdi ../build/model/jortia.osdi
ac dec 40 10k 1g
meas ac zt10 find vm(out) at=10meg
tran 0.1n 0.15u 0 0.1n
.endc
```

The photodiode is the specification's model (current into IN through 0.5 pF and 25 Ohm), OUT carries
the ADC's 1 pF, and the TRIM pins carry the part's fuse code (7 here; a pin reads 1 above VDD/2).
The model is linear about its card's operating point and leaves out all large-signal behaviour: the
input clamp, overload and its recovery; slew and headroom at full scale; the servo's large-signal
route (ambient steps, start-up); linearity and compression (every pulse scales with its current);
supply and temperature other than the card's (its DC levels, gains and supply current are the card's;
.temp sets only the thermal noise, VDD only the TRIM threshold); mismatch; device voltages. IN's and
OUT's DC levels are the card's `v_in0` and `v_out0`, IDD is constant, and IREF is a resistor.

## Curves

{{figure ds_gain}}

|Z_T| against frequency. Left: codes 0, 8 and 15 at tt; right: code 8 (untrimmed) at the five
corners. The 10 MHz trim point (dotted) lies inside the capacitive-feedback band (row cf_band); the
rise below 1 MHz is where the servo's path meets the C2 path (notes/failures.md F1, F14; ac bench
`lf_peak_db`, in the text above).

{{figure ds_pulse}}

v(OUT) for 5 ns pulses of 20, 40, 60 and 80 uA at tt and slow_cold, each from rest, at the trim
code of the corner's process.

{{figure ds_noise}}

Input-referred noise density from .noise, code 8, at tt and slow_hot (the corner of row noise):
solid, the transistors; dashed, the Verilog-A model with the parameters that the run's model bench
took from the blocks at the same corner.

{{figure recovery}}

The 40 uA probe's gain error against the delay after each edge of a 5 uA ambient step (1 us edges)
and after one 800 uA, 5 ns return, at tt, slow_cold, slow_hot and fast_hot, code 8: each point one
probe in a transient of its own against the same probe at rest (`make recovery`, benches/recovery.py,
extracted core; the commit is in doc/recovery.csv's first line). The rows judge 5-50 us after each
step's edge and 2-20 us after the return.

{{figure tia_input}}

{{figure tia_gain2}}

{{figure tia_cfb}}

The drawn core: input stage, second stage, and the common-centroid C1/C2 array.

## The run

{{run}}
