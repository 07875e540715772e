hyddcc powerup: 100 us transient from a cold start: ripple once settled, settled offset, power
* VDD and vddl ramp from 0 in 10 us; VCMREF, IREF and the inputs ramp with them, never ahead
* (F9). RST_N is left to its on-chip pull-down, the other controller inputs are low. Figures:
* osc_pp_mv, V(out) peak to peak over the last 20 us; offset_mv, |mean(V(out) - V(vcmref))|
* over the last 20 us over the gain of 100; power_mw, mean VDD power over the last 10 us with
* the load; switch_errors, drives that differ from normal mode at the end (F6).
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
* gear, abstol 100 pA and vntol 10 uV: Newton stalls at SCLK edges otherwise (NOTES.md)
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vddl})
VCMREF vcmref 0 PWL(0 0 10u 1.65)
IREF vdd iref PWL(0 0 10u 10u)
* the reference source's output resistance: 100 MOhm to a node that ramps to 1.8 V with VDD,
* the middle of the bias cell's 1.7 to 1.9 V at iref (ngspice stalled with "trouble with node
* iref" during the ramp without it); it moves IREF by 1.2 nA at most once settled
RIREF iref irefb 100Meg
* the reference pin's capacitance, 5 pF (pad and wiring); the transient stalled at iref
* during the supply ramp without it
CIREF iref 0 5p
VIREFB irefb 0 PWL(0 0 10u 1.8)
VIP inp_s 0 PWL(0 0 10u {vcm})
VIN inn_s 0 PWL(0 0 10u {vcm})
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg
VSCLK sclk 0 0
VSDI sdi 0 0
VSLE sle 0 0
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
.control
save v(out) v(vcmref) v(vdd) i(VDD) v(xdut.xamp.s1) v(xdut.xamp.s2) v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5)
tran 20n 100u uic
meas tran vmax max v(out) from=80u to=100u
meas tran vmin min v(out) from=80u to=100u
meas tran vavg avg v(out) from=80u to=100u
let pvdd = -v(vdd)*i(VDD)
meas tran pavg avg pvdd from=90u to=100u
let osc_pp_mv = 1e3*(vmax - vmin)
let offset_mv = abs(1e3*(vavg - 1.65)/100)
let power_mw = 1e3*pavg
let s1 = v(xdut.xamp.s1)[length(time)-1]
let s2 = v(xdut.xamp.s2)[length(time)-1]
let s3 = v(xdut.xamp.s3)[length(time)-1]
let s4 = v(xdut.xamp.s4)[length(time)-1]
let s5 = v(xdut.xamp.s5)[length(time)-1]
let half = v(vdd)[length(time)-1]/2
let switch_errors = (s1 lt half) + (s2 gt half) + (s3 lt half) + (s4 gt half) + (s5 gt half)
echo "osc_pp_mv = $&osc_pp_mv"
echo "offset_mv = $&offset_mv"
echo "power_mw = $&power_mw"
echo "switch_errors = $&switch_errors"
.endc
.end
