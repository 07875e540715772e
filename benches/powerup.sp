hyddcc powerup: 100 us transient from a cold start, then a differential and a common-mode step
* VDD and vddl ramp from 0 in 10 us with VCMREF, IREF and the inputs, never ahead of them (F9).
* RST_N is left to its on-chip pull-down, the other controller inputs are low.
.param vcm=1.65
.param vd_step=2m
.param cm_step={vcm < 1.65 ? 50m : -50m}
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.options method=gear

* supplies and references
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vddl})
VCMREF vcmref 0 PWL(0 0 10u 1.65)
IREF vdd iref PWL(0 0 10u 10u)

* inputs: 2 mV differential from 50 to 60 us, a 50 mV common-mode step at 65 us
VIP inp_s 0 PWL(0 0 10u {vcm} 50u {vcm} 50.01u {vcm + vd_step/2} 60u {vcm + vd_step/2}
+ 60.01u {vcm} 65u {vcm} 65.01u {vcm + cm_step})
VIN inn_s 0 PWL(0 0 10u {vcm} 50u {vcm} 50.01u {vcm - vd_step/2} 60u {vcm - vd_step/2}
+ 60.01u {vcm} 65u {vcm} 65.01u {vcm + cm_step})
RSP inp_s inp 1k
RSN inn_s inn 1k

* loads
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg
VSCLK sclk 0 0
VSDI sdi 0 0
VSLE sle 0 0

* step limit in the judged window: ngspice's tmax would hold 0.5 ns over the whole 100 us. Four
* 205 MHz sines 45 deg apart on RC nodes of their own, riding on 10 V so that the tolerance of
* their charge stays flat, hold every step from 80 us under 0.5 ns through the truncation-error
* control; the corner at 80 us restarts the step small so that the sines cannot alias.
* powerup.py checks the steps.
VTICK tick 0 PWL(0 0 79.99u 0 80u 1)
RTICK tick 0 1Meg
VSIN1 q1 0 SIN(10 1 205Meg 80u 0 0)
RSIN1 q1 q1c 1
CSIN1 q1c 0 1p
VSIN2 q2 0 SIN(10 1 205Meg 80u 0 45)
RSIN2 q2 q2c 1
CSIN2 q2c 0 1p
VSIN3 q3 0 SIN(10 1 205Meg 80u 0 90)
RSIN3 q3 q3c 1
CSIN3 q3c 0 1p
VSIN4 q4 0 SIN(10 1 205Meg 80u 0 135)
RSIN4 q4 q4c 1
CSIN4 q4c 0 1p

Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU, as in every deck of the whole amplifier with its controller but testmode's (NOTES.md
* entry 81)
.options klu
.control
save v(out) v(vcmref) v(inp_s) v(inn_s) v(vdd) i(VDD) v(xdut.xamp.s1) v(xdut.xamp.s2)
+ v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5)
* steps of at most 200 ns before the window: without a limit ngspice would take the 20 ns
* print step as one
tran 20n 100u 0 200n uic
let vdiff = v(inp_s) - v(inn_s)
wrdata pu_wave.txt v(out) v(vcmref) vdiff
let pvdd = -v(vdd)*i(VDD)
meas tran pavg avg pvdd from=90u to=100u
let power_mw = 1e3*pavg
let last = length(time) - 1
let half = v(vdd)[last]/2
let switch_errors = (v(xdut.xamp.s1)[last] lt half) + (v(xdut.xamp.s2)[last] gt half)
+ + (v(xdut.xamp.s3)[last] lt half) + (v(xdut.xamp.s4)[last] gt half)
+ + (v(xdut.xamp.s5)[last] gt half)
let t_end = time[last]
echo "pu_power_mw: $&power_mw"
echo "pu_switch_errors: $&switch_errors"
echo "pu_t_end: $&t_end"
.endc
.end
