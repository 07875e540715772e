hyddcc testmode_ac: CMRR at 10 kHz in normal mode less CMRR with the ROFB loop opened (mode 1)
* One mismatch seed a run (signoff sets it). The mode is set at the level-shifter inputs t1 t2 t3
* (F7), so the level shifters, the switch driver and S3/S4 are all in the path; the controller
* is not. Each mode: a common-mode run (both inputs 1 V AC) and a differential run (1 V split
* +-0.5 V), CMRR = |Ad/Acm| at 10 kHz.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include benches/loop_amp_env.inc
VIP inp_s 0 dc {vcm} ac 1
VIN inn_s 0 dc {vcm} ac 1
CTP tp 0 10p
* t1 = sel * vddl: the control block selects the mode by altering VSEL (0 or 1).
VSEL sel 0 0
BT1 t1 0 V = v(sel)*v(vddl)
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
Xdut inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3 y3 ns ns fbn fbn vdd vddl 0 hyddcc_amp
.control
* mode 0, normal
ac lin 1 10k 10k
let acm0 = v(out)
alter @VIN[acphase] = 180
alter @VIN[acmag] = 0.5
alter @VIP[acmag] = 0.5
ac lin 1 10k 10k
let ad0 = v(out)
* mode 1: t1 high at the level-shifter input, S3 opens and S4 ties y3 to VCMREF
alter VSEL dc = 1
ac lin 1 10k 10k
let ad1 = v(out)
alter @VIN[acphase] = 0
alter @VIN[acmag] = 1
alter @VIP[acmag] = 1
ac lin 1 10k 10k
let acm1 = v(out)
let cmrr_normal_db = db(ac2.ad0/ac1.acm0)
let cmrr_open_db = db(ac3.ad1/ac4.acm1)
let cmrr_gap_db = cmrr_normal_db - cmrr_open_db
echo "cmrr_gap_db = $&cmrr_gap_db"
echo "cmrr_normal_db = $&cmrr_normal_db"
echo "cmrr_open_db = $&cmrr_open_db"
.endc
.end
