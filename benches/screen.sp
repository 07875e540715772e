hyddcc screen: loop screen, code 1100, OUT's tone and DC with the tester driving TP about VCMREF
* The mode is set at the level-shifter inputs (t4 high), so the shifter, the switch driver, S6
* and Rinj are all in the path; the controller is not. The inputs sit at a common mode with no
* difference. The tester is a 50 Ohm source about VCMREF behind its 100 pF channel.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include benches/loop_amp_env.inc
VIP inp_s 0 {vcm}
VIN inn_s 0 {vcm}

* tester
VTP tps vcmref dc 0 ac 0
RTS tps tp 50
CTP tp 0 100p

* code 1100
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vddl}
VT5 t5 0 0

* Tian probe in the y3 net, idle during the tone run
VPY y3c y3s dc 0 ac 0
IPY 0 y3c dc 0 ac 0

Xdut inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3s y3c ns ns fbn fbn vdd vddl 0 hyddcc_amp
.control
op
* differences taken here, since echo prints six digits
let op_out_mv = 1e3 * (v(out) - v(vcmref))
let op_ns_mv = 1e3 * (v(ns) - v(vcmref))
echo "op_out_mv: $&op_out_mv"
echo "op_ns_mv: $&op_ns_mv"

* tone
alter @VTP[acmag] = 1
ac dec 10 100 100k
wrdata sc_tone.txt v(out) v(tp)
alter @VTP[acmag] = 0

* loop gain
alter @VPY[acmag] = 1
ac dec 10 100 100k
wrdata sc_lr_v.txt v(y3s) v(y3c)
alter @VPY[acmag] = 0
alter @IPY[acmag] = 1
ac dec 10 100 100k
wrdata sc_lr_i.txt i(VPY)
alter @IPY[acmag] = 0

* OUT's noise in the screen mode; setplot previous is the spectrum, made before the integral
noise v(out) VTP dec 10 100 100k
setplot previous
wrdata sc_noise.txt onoise_spectrum

* the tone's leak with S6 off (t4 low, normal mode)
alter VT4 dc = 0
alter @VTP[acmag] = 1
ac dec 10 100 100k
wrdata sc_off.txt v(out) v(tp)
.endc
.end
