hyddcc loop_out: the output stage's loop gain by a Tian probe at fbn
* The probe sits in fbn between the output network (return side, fbnn) and the output
* amplifier's inverting input (forward side, fbna), the net that hyddcc joins; the amplifier
* drives the bench's 10 pF || 10 kOhm. The other loops stay closed, normal mode.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include benches/loop_amp_env.inc
VIP inp_s 0 {vcm}
VIN inn_s 0 {vcm}
CTP tp 0 10p
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VPF fbna fbnn dc 0 ac 1
IPF 0 fbna dc 0 ac 0
Xdut inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3 y3 ns ns fbna fbnn vdd vddl 0 hyddcc_amp
.control
ac dec 40 100 1G
wrdata lo_v.txt v(fbnn) v(fbna)
alter @VPF[acmag] = 0
alter @IPF[acmag] = 1
ac dec 40 100 1G
wrdata lo_i.txt i(VPF)
.endc
.end
